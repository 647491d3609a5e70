* jetcor arc sweep {CELL} {ARC} {CORNER}
{MODELS}
.include {NETLIST}
.temp {TEMP}
.option numdgt=8
.param vdd={VDD} cl={LOAD}
.param {TIMES}

* SUPPLIES AND SIDE INPUTS
{SOURCES}

* RELATED INPUT, ONE EDGE FROM V0 TO V1 A RUN
Vin {RELATED} 0 PWL({PWL})

Xcell {PORTS} {CELL}
Cload {OUTPUT} 0 {cl}

.control
set noaskquit
set num_threads=1
save {RELATED} {OUTPUT} vin#branch
{POINTS}
quit
.endc
.end
