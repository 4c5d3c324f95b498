namespace eval suksize::benches {}
