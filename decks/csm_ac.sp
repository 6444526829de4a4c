* kopath small-signal charge tables: {cell}
.lib "{models}" {section}
.temp {temperature}

* every branch on its own rails, gates and forced nodes
{stages}

.control
set wr_singlescale
set appendwrite
shell 'date +%s.%N >> stamps.txt'
{sweeps}
shell 'date +%s.%N >> stamps.txt'
quit
.endc
.end
