* jetcor pulse generation {CELL} {CORNER}
{MODELS}
.include {NETLIST}
.temp {TEMP}
.option numdgt=8
.param vdd={VDD} cl={LOAD}
.param {PARAMETERS}

* SUPPLIES AND INPUTS AT THE BIAS
{SOURCES}

* THE CELL, ITS STRIKES INSIDE
Xcell {PORTS} {CELL}
Cload {OUTPUT} 0 {cl}

.control
set noaskquit
set num_threads=1
save {OUTPUT}
{RUNS}
quit
.endc
.end
