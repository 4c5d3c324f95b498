loop {
    order 4
    osr 16
    hinf 2
    zeros optimised
    form ciff
    eld 0.5
}
