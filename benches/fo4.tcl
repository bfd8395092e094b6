# Bench 3: FO4 delay of the kit's sg13g2_inv_1 (its cell netlist), each stage
# loaded by four inv_1 (the next stage and three dummies), per corner.  The
# nominal cycle of the other benches is 50 x FO4.
#   tclsh benches/fo4.tcl <corner> <out file>
source [file join [file dirname [info script]] lib.tcl]
set tool fo4
lassign $argv cornername out
set kit [kit_root $tool]
lassign [corner $tool $cornername] section vdd temp
set work [file rootname $out]
set deck [deck_head "FO4 chain of sg13g2_inv_1 at $cornername" $section $temp]
append deck ".include [kit_cells $kit]\n"
append deck "VVDD VDD 0 $vdd\nVVSS VSS 0 0\n"
append deck "VIN in 0 PWL(0 0 1n 0 1.05n $vdd 3n $vdd 3.05n 0)\n"
# shaping stages, then the measured stage s3 between s2 and s4
set prev in
for {set i 0} {$i < 6} {incr i} {
    append deck "XS$i s$i $prev VDD VSS sg13g2_inv_1\n"
    if {$i > 0} { for {set j 0} {$j < 3} {incr j} { append deck "XL${i}_$j l${i}_$j $prev VDD VSS sg13g2_inv_1\n" } }
    set prev s$i
}
set h [expr {$vdd / 2.0}]
append deck ".tran 1p 5n\n"
append deck ".meas tran tf TRIG v(s2) VAL=$h RISE=1 TARG v(s3) VAL=$h FALL=1\n"
append deck ".meas tran tr TRIG v(s2) VAL=$h FALL=1 TARG v(s3) VAL=$h RISE=1\n.end\n"
set t0 [clock milliseconds]
set log [ngspice_run $tool $kit $work fo4 $deck]
set tf [meas $log tf]; set tr [meas $log tr]
if {$tf eq "" || $tr eq ""} { verdict fo4 $cornername 0 "no delay measured (see $work/fo4.log)" }
set fo4 [expr {($tf + $tr) / 2.0}]
write_figures $out [list fo4 [fmt $fo4] fo4_rise [fmt $tr] fo4_fall [fmt $tf] cycle [fmt [expr {50 * $fo4}]] vdd $vdd wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
verdict fo4 $cornername [expr {$fo4 > 0}] "FO4 [format %.1f [expr {$fo4*1e12}]] ps, cycle 50 FO4 = [format %.3f [expr {50*$fo4*1e9}]] ns"
