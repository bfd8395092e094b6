# Fixture of the unmet list's gate (scripts/unmet_cases.tcl): each limit at
# its value (met) and one step past it (unmet), on each side; each source
# found and not found.  expected.txt is the list scripts/unmet.tcl must print.
set spec(rows) {
    le/at       {needs {<= at the limit} from {table tests/cases/unmet/report.md {} {typ hop} ratio} limit {<= 0.70}}
    le/past     {needs {<= one step past} from {table tests/cases/unmet/report.md {} {slow hop} ratio} limit {<= 0.70}}
    ge/at       {needs {>= at the limit} from {table tests/cases/unmet/report.md {} {typ chain} ratio} limit {>= 1.2}}
    ge/past     {needs {>= one step past} from {table tests/cases/unmet/report.md {} {slow chain} ratio} limit {>= 1.2}}
    number/yes  {needs {a figure} from {table tests/cases/unmet/report.md {## rates} typ MHz} limit number}
    number/no   {needs {no figure} from {table tests/cases/unmet/report.md {## rates} slow MHz} limit number}
    section/other {needs {the same key in another section} from {table tests/cases/unmet/report.md {## other} typ MHz} limit number}
    norow       {needs {no such row} from {table tests/cases/unmet/report.md {} {fast hop} ratio} limit {<= 0.70}}
    nofile      {needs {no such report} from {table tests/cases/unmet/none.md {} {typ hop} ratio} limit {<= 0.70}}
    pass/yes    {needs {PASS} from {table tests/cases/unmet/report.md {} route result} limit pass}
    pass/no     {needs {FAIL} from {table tests/cases/unmet/report.md {} drc result} limit pass}
    line/yes    {needs {a line} from {line tests/cases/unmet/report.md {- typ at * MHz: PASS *}}}
    line/no     {needs {no line} from {line tests/cases/unmet/report.md {- slow at * MHz: PASS *}}}
    results/passed  {needs {passed} from {results cells/ok.txt}}
    results/failed  {needs {one failed} from {results cells/*.txt}}
    results/missing {needs {expected, not there} from {results cells/gone.txt}}
    results/cut     {needs {no status line} from {results cells/cut.txt}}
    results/nomatch {needs {no result matches} from {results other/*.txt}}
    none        {needs {not built} from none}
}
