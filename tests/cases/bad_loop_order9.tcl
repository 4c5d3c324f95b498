loop {
    order 9
    osr 32
    hinf 1.5
    zeros dc
    form chain
    eld 0.5
}
