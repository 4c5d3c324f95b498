namespace eval suksize::layout {}
