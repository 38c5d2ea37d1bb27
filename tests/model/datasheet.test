# The datasheet's build commands for Icarus and Verilator, run as written
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The indented command under the first line of the section that starts with
# tool, with its continuation lines joined.
proc datasheetCommand {tool} {
    global root
    set channel [open [file join $root doc datasheet.md]]
    set lines [split [read $channel] \n]
    close $channel
    set section [lsearch -exact $lines "### Building under Icarus and Verilator"]
    if {$section < 0} {
        error "the datasheet has no section on building under Icarus and Verilator"
    }
    set command {}
    set taking 0
    foreach line [lrange $lines $section end] {
        if {!$taking && [string match "    $tool *" $line]} {
            set taking 1
        }
        if {$taking} {
            set text [string trim $line]
            if {[string index $text end] eq "\\"} {
                append command [string range $text 0 end-1]
            } else {
                append command $text
                return $command
            }
        }
    }
    error "the datasheet's build section holds no $tool command"
}

# A folder with the model as the project has it and the radio's testbench.
proc radioFolder {name} {
    global root cases
    set dir [scratchDir $name]
    file link -symbolic [file join $dir model] [file join $root model]
    file copy [file join $cases radio_tb.sv] [file join $dir radio_tb.sv]
    return $dir
}

test datasheet-icarus "the datasheet's Icarus command builds radio_tb as the one top level, and it runs" -setup {
    set dir [radioFolder datasheet_icarus]
} -body {
    set command [datasheetCommand iverilog]
    set words [regexp -all -inline {\S+} $command]
    exec -ignorestderr sh -c "cd [list $dir] && $command" 2>@1
    set channel [open [file join $dir a.out]]
    set roots [regexp -all -inline -line {^S_\S+ \.scope module, "\w+" "\w+" \d+ \d+;$} [read $channel]]
    close $channel
    set printed [exec sh -c "cd [list $dir] && vvp -n a.out" 2>@1]
    list [lsearch -exact $words -s] [llength $roots] [regexp {radio_tb: gain (\S+) dB} $printed -> gain] [expr {$gain > 10.0}]
} -cleanup {
    file delete -force $dir
} -match glob -result {[1-9]* 1 1 1}

test datasheet-verilator "the datasheet's Verilator command builds radio_tb, and it runs" -setup {
    set dir [radioFolder datasheet_verilator]
} -body {
    set command [datasheetCommand verilator]
    set words [regexp -all -inline {\S+} $command]
    exec sh -c "cd [list $dir] && $command" 2>@1
    set printed [exec sh -c "cd [list $dir] && obj_dir/Vradio_tb" 2>@1]
    list [lsearch -exact $words --top-module] [regexp {radio_tb: gain (\S+) dB} $printed -> gain] [expr {$gain > 10.0}]
} -cleanup {
    file delete -force $dir
} -match glob -result {[1-9]* 1 1}

cleanupTests
