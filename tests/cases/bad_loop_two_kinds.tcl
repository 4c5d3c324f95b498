loop {
    order 3
    osr 32
    hinf 1.5
    zeros optimised
    hs_numerator {1.778 1.88 0.692}
    form chain
    eld 0.5
}
