loop {
    order 3
    osr 32
    hinf 8
    zeros optimised
    form ciff
    eld 0.5
}
