# LU.b, the largest distance of N+ outside an N-well to a contacted tie

source [file join [file dirname [file normalize [info script]]] common.tcl]

test latchup-1.1 {tie 19.9 um from the far side of N+ passes} -body {
    verdict lu_axis_19p9 0 LU.b 19.900
} -result ok

test latchup-1.2 {tie 20.1 um from the far side of N+ fails} -body {
    verdict lu_axis_20p1 1 LU.b 20.100 1
} -result ok

test latchup-1.3 {diagonal distance is Euclidean, 19.898 um passes} -body {
    verdict lu_diagonal_19p9 0 LU.b 19.898
} -result ok

test latchup-1.4 {diagonal distance is Euclidean, 20.103 um fails} -body {
    verdict lu_diagonal_20p1 1 LU.b 20.103 1
} -result ok

# worst of two bare areas

test latchup-2.1 {20.5 and 21.5 um, smaller drawn first} -body {
    verdict lu_pair_small_first 1 LU.b 21.500 2
} -result ok

test latchup-2.2 {20.5 and 21.5 um, larger drawn first} -body {
    verdict lu_pair_large_first 1 LU.b 21.500 2
} -result ok

# what counts as N+ and as a tie

test latchup-3.1 {N+ inside an N-well is not held to the rule} -body {
    verdict lu_nwell_ignored 0 LU.b 19.900
} -result ok

test latchup-3.2 {p+ without a contact is not a tie} -body {
    verdict lu_uncontacted 1 LU.b 20.100 1
} -result ok

test latchup-3.3 {N+ with no tie in the cell fails} -body {
    verdict lu_no_tie 1 LU.b none 1
} -result ok

cleanupTests
