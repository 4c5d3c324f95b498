# NTF(inf) = 2 leaves L(z) = 1/NTF - 1 with a delay-free path
loop {
    ntf_numerator {{2 -2} {1 -1} {1 -1}}
    ntf_denominator {{1 -0.157} {1 -0.0286 0.0576}}
    form chain
    eld 0.5
}
