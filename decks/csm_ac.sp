* kopath device charge tables: {cell}
.lib "{models}" {section}
.temp {temperature}

* every distinct device as a fan of gate values, drains and sources on buses
{fans}

.control
set wr_singlescale
set appendwrite
shell 'date +%s.%N >> stamps.txt'
{sweeps}
shell 'date +%s.%N >> stamps.txt'
quit
.endc
.end
