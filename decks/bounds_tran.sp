* taildelay grid bounds transient
.lib "{{models}}" tt
.temp 25
.include "{{netlist}}"

* cell under test
xdut {{ports}} {{cell}}

* supplies
vsrc_vpwr vpwr 0 1.8
vsrc_vpb vpb 0 1.8
vsrc_vgnd vgnd 0 0
vsrc_vnb vnb 0 0

* inputs
{{sources}}

* load
cload {{output}} 0 {{load}}

.control
* BSIM4 evaluation runs on two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran {{step}} {{stop}} 0 {{max_step}}
wrdata {{data}} {{vectors}}
quit
.endc
.end
