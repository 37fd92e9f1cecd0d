* $title
.param rline=$rline cline=$cline eta=1 ccline={eta*cline} rt=0 ct=0 e1=1 e2=1
$ladder
$sources
.options method=gear reltol=$reltol
.control
$runs
quit
.endc
.end
