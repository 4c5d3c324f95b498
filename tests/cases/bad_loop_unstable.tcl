# the real pole of the Persian NTF moved to z = 1.05
loop {
    ntf_numerator {{1 -1} {1 -1} {1 -1}}
    ntf_denominator {{1 -1.05} {1 -0.0286 0.0576}}
    form chain
    eld 0.5
}
