loop {
    order 5
    osr 32
    hinf 1.5
    zeros optimised
    form ciff
    eld 0.5
}
