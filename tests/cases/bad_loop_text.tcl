loop {
    order 3
    osr thirty-two
    hinf 1.5
    zeros optimised
    form ciff
    eld 0.5
}
