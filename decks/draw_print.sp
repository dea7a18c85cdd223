* printout of the drawn parameters
.control
{{commands}}
* quit here, since ngspice -b exits with status 1 when a control block runs no analysis and the draws need none
quit
.endc
