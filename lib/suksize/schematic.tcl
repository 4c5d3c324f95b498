namespace eval suksize::schematic {}
