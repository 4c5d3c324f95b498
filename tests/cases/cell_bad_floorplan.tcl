namespace eval suksize::cells::cell_bad_floorplan {
    variable ports {VDD VSS A Y}
    variable directions {VDD iopin VSS iopin A ipin Y opin}
    variable devices {
        MN nfet {Y A VSS VSS}
        MP pfet {Y A VDD VDD}
    }
    variable matched {}
    variable floorplan {
        {nmos {mirror MN}}
        {pmos {mirror MP M9}}
    }
    variable guards {{p VSS {nmos pmos}} {n VDD {pmos}}}
    variable wiring {column {A VDD VSS * Y}}
}

proc suksize::cells::cell_bad_floorplan::size {design name work} {
    return [dict create sizes {MN {kind nfet w 0.42 l 0.15 m 1} MP {kind pfet w 0.84 l 0.15 m 1}} report ""]
}

proc suksize::cells::cell_bad_floorplan::benches {design} {
    return {}
}
