package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root meas deck.tcl]

set out [makeFile {} out.sp]
set body [makeFile "title of the body\n.param a=1\n.options reltol=1e-3 klu\n.control\ntran 1p 1n\n.endc\n.end" body.sp]

test deck-1.1 {overrides and option lines follow the body's own lines and precede its control section} -body {
    set text [wave::text [deck::write $out $body header.spice "" {a 2} {} {} {sparse}]]
    lrange [split $text \n] 0 6
} -result {{title of the body} {.include header.spice} {.param a=1} {.options reltol=1e-3 klu} {.param a=2} {.options sparse} .control}

test deck-1.2 {without option lines the deck is as before} -body {
    set text [wave::text [deck::write $out $body header.spice ""]]
    lsearch -all -inline [split $text \n] .options*
} -result {{.options reltol=1e-3 klu}}

test deck-2.1 {a body without a control section fails} -body {
    set bare [makeFile "title\n.param a=1\n.end" bare.sp]
    deck::write $out $bare header.spice ""
} -returnCodes error -match glob -result {*no control section*}

cleanupTests
