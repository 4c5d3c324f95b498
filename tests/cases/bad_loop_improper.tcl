# four zeros over three poles
loop {
    ntf_zeros {1 1 1 1}
    ntf_poles {0.157 {0.0143 0.2396} {0.0143 -0.2396}}
    form chain
    eld 0.5
}
