# optimised zeros need resonators, which a chain lacks
loop {
    order 3
    osr 32
    hinf 1.5
    zeros optimised
    form chain
    eld 0.5
}
