# test_results.tcl - scripts/results.tcl on the small sign-off reports in tests/cases/results

source [file join [file dirname [info script]] harness.tcl]

set results [file join $root scripts results.tcl]
set tclsh [info nameofexecutable]
set cases [file join $root tests cases results]

# A fresh copy of the case: the README and both run folders
proc fresh {name} {
    global cases
    set folder [file join [tmpdir] $name]
    file mkdir $folder
    foreach part {readme.md refbuf ota4} {
        file copy [file join $cases $part] $folder
    }
    return $folder
}

proc generate {folder} {
    global tclsh results
    run $tclsh $results [file join $folder readme.md] [file join $folder refbuf] [file join $folder ota4]
}

proc edit {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} { error "$path holds no '$from'" }
    spit $path [string map [list $from $to] $text]
}

proc table_line {text row} {
    foreach line [split $text \n] {
        if {[string match "| $row |*" $line]} { return $line }
    }
    return ""
}

# The table from both reports

set folder [fresh good]
set before [slurp [file join $folder readme.md]]
set r [generate $folder]
set text [slurp [file join $folder readme.md]]
check writes {[dict get $r rc] == 0} [dict get $r err]
check old_table_gone {[string first "an old table" $text] < 0}
check text_kept {[string first "Text above the table stays as it is." $text] > 0
    && [string first "Text below the table stays as it is." $text] > [string first "<!-- end of results -->" $text]}
set words [regsub -all {\s+} $text " "]
check heading {[string first "written by `make results` (scripts/results.tcl) from the sign-off reports" $words] > 0
    && [string first "made by signoff 1.6c on commit" $words] > 0}
check verdicts {[string first "| refbuf | SIGNOFF OPEN | lock, faults | spec | none | goals |" $text] >= 0
    && [string first "| ota4 | SIGNOFF PASS | lvs, spec | none | none | lef |" $text] >= 0}
check five_corners {[string first "| row | limit | worst | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |" $text] >= 0}

check met_row {[table_line $text pm_12n] eq
    "| pm_12n | >= 45 deg | 47.9 (ff_hot) | 52.04 | 63.4 | 55.1 | 50 | 47.9 | met |"}
check range_at_one_corner {[table_line $text offset_raw] eq
    "| offset_raw | -12 to 12 mV | -3.13 (tt) | -3.13..2.16 |  |  |  |  | met |"}
check one_corner {[table_line $text idd] eq "| idd | <= 300 uA | 150.2 (tt) | 150.2 |  |  |  |  | met |"}
check missed_row {[table_line $text ab_floor_n] eq
    "| ab_floor_n | >= 10 uA | 3e-06 (ss_cold) | 0.003 (missed) | 3e-06 (missed) | 0.031 (missed) | 7e-05 (missed) | 12.5 | missed, pending, out of reach |"}
check stretch_row {[string match "*| 16.6 (missed) | 21.3 (missed) | 19 (missed) | stretch, missed |" [table_line $text psrr]]}
check printed_row {[table_line $text hs_q] eq
    "| hs_q | printed | 0.61 (tt) | 0.61 | 0.75 | 0.59 | 0.64 | 0.66 | printed |"}
check second_configuration {[table_line $text "core_gm_400p (ota4)"] eq
    "| core_gm_400p (ota4) | >= 10 dB | 21.58 (ff_hot) | 24.7 | 28 | 26.44 | 23.49 | 21.58 | met |"}

generate $folder
check same_again {[slurp [file join $folder readme.md]] eq $text}

# A corner that the reports carry appears as a column

set folder [fresh sixth]
edit [file join $folder ota4 report.json] "ff_cold, ff_hot" "ff_cold, ff_hot, fs_cold"
edit [file join $folder ota4 spec values.csv] "core_gm_400p,ff_hot cload=400p vin=0.7" \
    "core_gm_400p,fs_cold cload=400p vin=0.7,30.1,dB,layout\ncore_gm_400p,ff_hot cload=400p vin=0.7"
set r [generate $folder]
set text [slurp [file join $folder readme.md]]
check sixth_corner {[dict get $r rc] == 0
    && [string first "| ff_cold | ff_hot | fs_cold | status |" $text] >= 0
    && [string match "*| 21.58 | 30.1 | met |" [table_line $text "core_gm_400p (ota4)"]]} [dict get $r err]

# Faults: each exits non-zero with a message and leaves the README as it was

proc refused {name damage says} {
    set folder [fresh $name]
    uplevel 1 [list set folder $folder]
    uplevel 1 $damage
    set before [slurp [file join $folder readme.md]]
    set r [generate $folder]
    check $name {[dict get $r rc] == 1 && [string match "*$says*" [dict get $r err]]
        && [slurp [file join $folder readme.md]] eq $before} "exit [dict get $r rc]: [dict get $r err]"
}

refused missing_figure {
    edit [file join $folder refbuf report.json] "\"spec.idd\": 150.2,\n" ""
} "row idd needs the figure spec.idd, which is missing"
refused missing_report {
    file delete [file join $folder ota4 report.json]
} "ota4/report.json is missing"
refused unreadable_report {
    edit [file join $folder refbuf report.json] "\"verdict\": \"OPEN\"," "\"verdict\": OPEN,"
} "is not JSON"
refused missing_values {
    set path [file join $folder refbuf spec values.csv]
    spit $path [join [lsearch -all -inline -not [split [slurp $path] \n] idd,*] \n]
} "row idd has no figure"
refused other_run {
    edit [file join $folder refbuf spec values.csv] "ff_hot cload=12n vin=1.1,47.9" "ff_hot cload=12n vin=1.1,48.2"
} "disagree on row pm_12n"
refused no_markers {
    edit [file join $folder readme.md] "<!-- end of results -->\n" ""
} "needs exactly one line"

finish
