* jetcor pin match {LIBRARY} {CORNER} {NAME}
{MODELS}
{INCLUDES}
.temp {TEMP}
.option numdgt=8
.param vdd={VDD} cm={CAPACITANCE} {ACTIVE}
.param {TIMES}

* SUPPLIES
{SUPPLIES}

* INPUT RAMP, ONE EDGE FROM V0 TO V1 A RUN
Vin ramp 0 PWL({PWL})

* DRIVERS, EACH INTO A PIN OR THE PLAIN CAPACITOR
{CIRCUITS}

.control
set noaskquit
set num_threads=1
save {SAVE}
{RUNS}
quit
.endc
.end
