* taildelay arc transient
.lib "{{models}}" tt
.temp 25
.include "{{netlist}}"
.options {{options}}

* cell under test
xdut {{ports}} {{cell}}

* supplies and inputs
{{sources}}

* loads
{{loads}}

.control
set wr_singlescale
save {{saves}}
tran {{step}} {{stop}}
wrdata {{output}} {{saves}}
quit
.endc
.end
