* $title
$models
.temp $temp
$netlists
$circuit
.options method=gear reltol=$reltol
.control
$runs
quit
.endc
.end
