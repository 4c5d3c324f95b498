namespace eval suksize::size {}
