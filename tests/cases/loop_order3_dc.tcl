loop {
    order 3
    osr 32
    hinf 1.3
    zeros dc
    form chain
    eld 0.25
}
