# Library LEF: the MACRO blocks of every cell's Magic LEF under one header.
#   tclsh scripts/merge_lef.tcl <out.lef> <cell.lef ...>
set out [lindex $argv 0]
set text "VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
foreach f [lsort [lrange $argv 1 end]] {
    set fh [open $f]; set lef [read $fh]; close $fh
    set name [file rootname [file tail $f]]
    if {![regexp "MACRO $name\\s.*?END $name\\s" $lef macro]} {
        puts stderr "merge_lef: $f holds no MACRO $name"; exit 1
    }
    append text $macro \n
}
append text "END LIBRARY\n"
set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
file rename -force $out.tmp $out
