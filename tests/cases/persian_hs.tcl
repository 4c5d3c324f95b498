# H(s) of the same paper, equations (3) and (4), as printed: (1.778 s^2 + 1.88 s + 0.692)/s^3
loop {
    hs_numerator {1.778 1.88 0.692}
    form chain
    eld 0.5
}
