# NTF of the Persian quadrature-modulator paper, section on the real modulator's transfer
# function, equation (1), as printed
loop {
    ntf_numerator {{1 -1} {1 -1} {1 -1}}
    ntf_denominator {{1 -0.157} {1 -0.0286 0.0576}}
    form chain
    eld 0.5
}
