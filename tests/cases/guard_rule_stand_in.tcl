# Stand-in for rules/guard_rings.tcl that misbehaves as the cell name asks, so that tests/guard.test
# can check how bin/suksize guard reads the rule's output.
namespace eval guard_rings {}

proc guard_rings::main {gds cell marks folder} {
    switch -- $cell {
        unparsed {
            puts "guard_rings: p-tap ring to VSS around nmos in the cell: pass: closed"
            puts "guard_rings: the ring looks fine"
            puts "guard_rings: verdict pass"
            exit 0
        }
        silent {
            puts "guard_rings: p-tap ring to VSS around nmos in the cell: pass: closed"
            exit 0
        }
        disagreeing {
            puts "guard_rings: p-tap ring to VSS around nmos in the cell: pass: closed"
            puts "guard_rings: verdict pass"
            exit 1
        }
    }
    exit 3
}
