# Fixture: a spec whose every row is met (make release would go on).
set spec(rows) {
    le/at  {needs {<= at the limit} from {table tests/cases/unmet/report.md {} {typ hop} ratio} limit {<= 0.70}}
    ge/at  {needs {>= at the limit} from {table tests/cases/unmet/report.md {} {typ chain} ratio} limit {>= 1.2}}
    results/passed {needs {passed} from {results cells/ok.txt}}
}
