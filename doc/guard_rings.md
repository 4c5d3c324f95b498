# Guard-ring rule

Every drawn cell sits inside a p-tap ring tied to VSS, and each of its n-wells has an n-tap ring of its own tied to VDD. `rules/guard_rings.tcl` checks these rings in Magic, on the cell's GDS, for the device groups that the floorplan marks as guarded. Each cell's marks are kept next to its floorplan in its file under `lib/suksize/cells/`. The op-amp's are:

| Tap | Net | Guarded row kinds | Ring |
|---|---|---|---|
| p | VSS | nmos, xres, mim, pmos | around the whole cell |
| n | VDD | pmos | around the devices of each n-well |

The rule finds the devices in the layout itself, by the Magic type that each kind reads back as from GDS (`nmos`, `pmos`, `xpolyres`, `mimcap`). It never uses coordinates from the layout script.

## What is checked

We read the GDS, flatten the cell, save the flat copy as a .mag file in the run folder and read its rectangles per type. Tap is the substrate diffusion together with its contact type (`psubdiff` and `psubdiffcont`, or `nsubdiff` and `nsubdiffcont`). Each group gets three checks:

- Diffusion. The tap is merged, and the cells between its edges (a coordinate-compressed grid) are flooded from everything outside the cell, or outside the n-well for an n ring. If the flood reaches a device of the group, the ring is not closed and the group fails with "tap diffusion open".
- Contacts. The contact cuts, each grown by half the contact limit, are flooded in the same way. A device that is reached fails the group with "tap contacts more than 1.0 um apart".
- Supply. The piece of tap that alone keeps the flood off the devices is taken as the ring. Magic's `select net`, started on its diffusion, must reach the port label VSS (p ring) or VDD (n ring). The wells are erased from the flat copy first, so that a ring counts as tied only through its wiring and not through the well.

Every marked kind must have at least one device in the cell, and every device of an n-ring group must lie in an n-well. The rule prints one line per group (pass or fail, with the reasons and a place in µm) and a verdict line. It exits with 0 on a pass, 1 on a fail and 2 when it cannot run, which covers a missing or unreadable layout, a GDS without the cell, a bad mark and any Tcl error.

## Limits

| Limit | Value | Reason |
|---|---|---|
| Gap in the tap diffusion | 0 µm | A closed ring has no break. |
| Gap between tap contacts | 1.0 µm | The drawn rings need up to 0.4 µm at their corners, where each band's contacts stop 0.45 µm short of its ends, and a wider gap leaves a run of ring that is tied through its diffusion alone. |

Because the contacts are grown as squares, the gap is measured along x and y separately, so two cuts that sit diagonally to each other may be up to the limit apart in each direction. We ran the rule with the contact limit lowered on the op-amp as built and at the large and folded test sizes (`tests/cases/layout_sizes_*.tcl`). All three closed at 0.38 µm, and at 0.34 µm each failed on one ring or both.

## Running

`make guard`, or `bin/suksize guard DESIGN`, runs the rule on each drawn cell of the design (today only the op-amp) in its own run folder `build/DESIGN/ota/guard/`, with a time-out of 300 s. It writes `build/DESIGN/ota/guard_rings.txt` and fails on a failing group, a rule that stopped, a missing verdict line, a line that it cannot parse, or a verdict that disagrees with the rule's exit status. `make test` runs it after the layout on every build. One run takes about 6 s on the op-amp.

## Result on the op-amp

At commit f5a8f4d (the op-amp with its leaner bias mirror and the common-mode sense capacitors), `make guard` passes both groups:

| Group | Result | Ring tied at |
|---|---|---|
| p-tap ring to VSS around nmos, xres, mim, pmos | pass | (48.930, 142.705) µm, to VSS |
| n-tap ring to VDD around pmos, n-well at (20.480, 91.510) µm | pass | (55.060, 115.715) µm, to VDD |

At commit ee111b1, where the rule was written, the op-amp passed as well, with its rings tied at (37.150, 168.985) µm and (43.280, 143.275) µm.

The rule also passed on the op-amp drawn at the five size sets under `tests/cases/` (small, large, folded, current and probe), and every guard patch applied to each of those layout scripts. These runs are not part of `make test`.

## Tests

`tests/guard.test` copies `build/ctdsm/ota/ota_layout.tcl` to its own folder under `build/test/guard/`, applies one deliberate test patch from `tests/cases/guard_*.patch`, draws the copy in Magic and runs the rule on it. The patches change only the copied procs `ring` and `rings`, never the size-dependent data, so they still apply after a resizing. The file runs in about 70 s.

| Case | Expected |
|---|---|
| unpatched copy | pass |
| slit 0.005 µm wide across the bottom band of the p ring | fail, tap diffusion open |
| no p ring (strips kept) | fail, tap diffusion open |
| no n ring (strips kept) | fail, n-well group open |
| left band of the p ring without contacts | fail on contacts alone |
| 1.005 µm between contact cuts | fail on contacts |
| 0.995 µm between contact cuts | pass |
| p ring not wired to the VSS trunk | fail, not tied to VSS |
| missing GDS, text file as GDS | rule stops and names the file |
| unit cell without xres, mim or pmos | fail, names the missing kinds |
| mark with an unknown kind | rule stops |
| stand-in rule with an unparsed line, no verdict, or a verdict against its exit status | command stops |

The command line is tested on a design without a layout, with the untied layout (fails and says so in its report) and with the op-amp as built (passes). `make test` also runs it on the comparator, which has three runs of PMOS rows, each in its own n-well with its own ring, and passes on all four rings. Its first layout drew a single well for the last run only, and the rule failed each of the fourteen PMOS devices of the other two runs with an open ring.

## Known gaps

- For an open ring the place printed is a device that the flood reached, not the gap itself.
- Only the four Magic types above are known. A new device type, such as a low-threshold transistor, needs a row in the rule's kind table before it can be marked.
- The tie through a well alone is excluded by erasing the wells, but no test draws a ring that a well alone would tie.
