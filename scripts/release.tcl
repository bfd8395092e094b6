# The shipped views of a release into <out>/sarf-<version>/ and the tag
# v<version>.  Called by make release only after the unmet list is empty
# and every view is built.
#   tclsh scripts/release.tcl <version> <out dir> <cell ...>
source [file join [file dirname [info script]] common.tcl]
set cells [lassign $argv version out]
if {![regexp {^\d+\.\d+\.\d+$} $version]} { fail release "VERSION must be x.y.z, not '$version'" }
if {[exec git status --porcelain] ne ""} { fail release "the work tree has uncommitted changes: a release is a commit" }
set dir [file join $out sarf-$version]
if {[file exists $dir]} { fail release "$dir exists already" }
foreach sub {gds lef lib verilog spice doc} { file mkdir $dir/$sub }
foreach c $cells {
    foreach {f sub} [list build/$c/$c.gds gds cells/$c/$c.v verilog cells/$c/$c.spice spice doc/datasheets/$c.md doc] {
        if {![file readable $f]} { fail release "$f: missing" }
        file copy $f $dir/$sub/
    }
}
file copy lef/sarf.lef $dir/lef/
foreach f [glob lib/sarf_*.lib] { file copy $f $dir/lib/ }
foreach f {doc/cells.md doc/compare.md README.md} { file copy $f $dir/doc/ }
exec git tag -a v$version -m "SARF $version"
puts "release $version: $dir, tag v$version"
