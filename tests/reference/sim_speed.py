import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim_reference as reference  # noqa: E402

SAMPLES = 65536
SHORT = 16
SETTLE = 256
REPEATS = 3


def machine():
    for line in subprocess.run(["lscpu"], capture_output=True, text=True).stdout.splitlines():
        name, separator, value = line.partition(":")
        if separator and name.strip() == "Model name":
            return value.strip()
    return "unknown"


def best_seconds(action):
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        action()
        times.append(time.perf_counter() - start)
    return min(times)


def tool_sim(samples, path, *options):
    run = reference.run_tool("sim", reference.DESIGN, "-samples", samples, "-settle", SETTLE, *options,
                             "-out", path)
    if run.returncode:
        sys.exit(f"suksize sim failed: {run.stderr.strip()}")


def main():
    coefficients = reference.loop_coefficients()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "bits.txt"
        # The default tone bin 19 does not fit a 16-sample record
        short = best_seconds(lambda: tool_sim(SHORT, path, "-bin", 1))
        whole = best_seconds(lambda: tool_sim(SAMPLES, path))
        decisions = reference.read_bits(path)[1]

    runs = []
    numpy_seconds = best_seconds(
        lambda: runs.append(reference.simulate(coefficients, samples=SAMPLES, settle=SETTLE)))
    agreed = reference.agreement(decisions, runs[-1]["bits"])

    # Both sides are timed over the whole run, settling clocks included
    print(f"machine = {machine()}")
    print(f"command = bin/suksize sim {reference.DESIGN} -samples {SAMPLES} -settle {SETTLE} -out PATH")
    print(f"repeats = {REPEATS} (best taken)")
    print(f"tcl_seconds = {whole:.3f}")
    print(f"tcl_short_seconds = {short:.3f} ({SHORT} samples, -bin 1)")
    print(f"tcl_samples_per_s = {SAMPLES / whole:.0f}")
    print(f"tcl_samples_per_s_net = {(SAMPLES - SHORT) / (whole - short):.0f}")
    print(f"numpy_seconds = {numpy_seconds:.3f}")
    print(f"numpy_samples_per_s = {SAMPLES / numpy_seconds:.0f}")
    print(f"decisions_agreeing = {agreed} of {SAMPLES}")


if __name__ == "__main__":
    main()
