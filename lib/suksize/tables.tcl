namespace eval suksize::tables {}
