# Space beside a wide line: M1.e, Mn.e, Mn.f and TM2.bR

source [file join [file dirname [file normalize [info script]]] common.tcl]

# M1.e, 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um

test spacing-1.1 {Metal1 0.215 um fails} -body {
    verdict m1e_0p215 1 M1.e 0.215 1
} -result ok

test spacing-1.2 {Metal1 0.225 um passes} -body {
    verdict m1e_0p225 0 M1.e 0.225
} -result ok

test spacing-1.3 {Metal1 exactly 0.3 um wide is not a wide line} -body {
    verdict m1e_width_at_0p3 0 M1.e none
} -result ok

test spacing-1.4 {Metal1 0.305 um wide is a wide line} -body {
    verdict m1e_width_0p305 1 M1.e 0.200 1
} -result ok

test spacing-1.5 {a run of exactly 1 um is not held} -body {
    verdict m1e_run_at_1 0 M1.e none
} -result ok

test spacing-1.6 {a run of 1.005 um is held} -body {
    verdict m1e_run_1p005 1 M1.e 0.200 1
} -result ok

test spacing-1.7 {notch between two wide arms of one polygon} -body {
    verdict m1e_notch 1 M1.e 0.200 1
} -result ok

test spacing-1.8 {0.20 and 0.21 um, smaller drawn first} -body {
    verdict m1e_pair_small_first 1 M1.e 0.200 2
} -result ok

test spacing-1.9 {0.20 and 0.21 um, larger drawn first} -body {
    verdict m1e_pair_large_first 1 M1.e 0.200 2
} -result ok

# Mn.e, 0.24 um beside Metal2 to Metal5 wider than 0.39 um

test spacing-2.1 {Metal2 0.235 um fails} -body {
    verdict m2e_0p235 1 M2.e 0.235 1
} -result ok

test spacing-2.2 {Metal2 0.245 um passes} -body {
    verdict m2e_0p245 0 M2.e 0.245
} -result ok

test spacing-2.3 {Metal2 exactly 0.39 um wide is not a wide line} -body {
    verdict m2e_width_at_0p39 0 M2.e none
} -result ok

test spacing-2.4 {Metal2 run of exactly 1 um is not held} -body {
    verdict m2e_run_at_1 0 M2.e none
} -result ok

test spacing-2.5 {Metal5 0.235 um fails} -body {
    verdict m5e_0p235 1 M5.e 0.235 1
} -result ok

test spacing-2.6 {Metal5 0.245 um passes} -body {
    verdict m5e_0p245 0 M5.e 0.245
} -result ok

test spacing-2.7 {Metal5 exactly 0.39 um wide is not a wide line} -body {
    verdict m5e_width_at_0p39 0 M5.e none
} -result ok

# Mn.f, 0.6 um where width and run both pass 10 um

test spacing-3.1 {Metal1 0.595 um beside a 12 um line fails} -body {
    verdict m1f_0p595 1 M1.f 0.595 1
} -result ok

test spacing-3.2 {Metal1 0.605 um beside a 12 um line passes} -body {
    verdict m1f_0p605 0 M1.f 0.605
} -result ok

test spacing-3.3 {Metal1 exactly 10 um wide is not held to 0.6 um} -body {
    verdict m1f_width_at_10 0 M1.f none
} -result ok

test spacing-3.4 {a run of exactly 10 um is not held to 0.6 um} -body {
    verdict m1f_run_at_10 0 M1.f none
} -result ok

test spacing-3.5 {Metal3 0.595 um beside a 12 um line fails} -body {
    verdict m3f_0p595 1 M3.f 0.595 1
} -result ok

test spacing-3.6 {Metal5 0.605 um beside a 12 um line passes} -body {
    verdict m5f_0p605 0 M5.f 0.605
} -result ok

# TM2.bR, 5 um beside TopMetal2 wider than 5 um over a run above 50 um

test spacing-4.1 {TopMetal2 4.995 um fails} -body {
    verdict tm2_4p995 1 TM2.bR 4.995 1
} -result ok

test spacing-4.2 {TopMetal2 5.005 um passes} -body {
    verdict tm2_5p005 0 TM2.bR 5.005
} -result ok

test spacing-4.3 {TopMetal2 exactly 5 um wide is not held} -body {
    verdict tm2_width_at_5 0 TM2.bR none
} -result ok

test spacing-4.4 {a TopMetal2 run of exactly 50 um is not held} -body {
    verdict tm2_run_at_50 0 TM2.bR none
} -result ok

cleanupTests
