loop {
    order 1
    osr 64
    hinf 1.5
    zeros dc
    form chain
    eld 0
}
