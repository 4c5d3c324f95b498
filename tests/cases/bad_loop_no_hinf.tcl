loop {
    order 3
    osr 32
    zeros optimised
    form ciff
    eld 0.5
}
