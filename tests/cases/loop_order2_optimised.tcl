loop {
    order 2
    osr 64
    hinf 1.5
    zeros optimised
    form ciff
    eld 0.5
}
