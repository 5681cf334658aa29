* zinc-pins {title}: every bench of the command at process {process}
.lib {models} {process}
.option {options}
.temp {temp}
vsupply vpwr 0 dc {vdd}
{benches}
.end
