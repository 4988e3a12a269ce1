# Extracted-core program tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
set scratch [scratch_folder extracted]

# Put a case's netlist in a run folder of its own as cells.spice
proc run_folder {name case} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::cases $case] [file join $folder cells.spice]
    return $folder
}

test extracted-core {an extracted core prints 1} -body {
    lassign [run_tool extracted.tcl [run_folder extracted datasheet_extracted.spice]] status output
    list $status [string trim $output]
} -result {0 {core_extracted = 1}}

test extracted-schematic {a schematic core prints 0} -body {
    lassign [run_tool extracted.tcl [run_folder schematic datasheet_schematic.spice]] status output
    list $status [string trim $output]
} -result {0 {core_extracted = 0}}

test extracted-missing {a folder with no netlist fails} -body {
    file mkdir [file join $scratch empty]
    lassign [run_tool extracted.tcl [file join $scratch empty]] status output messages
    list $status $output [string match "*no such file*cells.spice*" $messages]
} -result {1 {} 1}

test extracted-usage {no folder fails} -body {
    lassign [run_tool extracted.tcl] status output messages
    list $status [string match "*usage*" $messages]
} -result {1 1}

file delete -force $scratch
cleanupTests
