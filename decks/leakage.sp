* headtail leakage: {{cell}} static supply current per state at {{corner}}

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}

.param vdd={{vdd}}
{{state_params}}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{state_sources}}

{{instance}}

.control
set num_threads=1
* a trailing 0 keeps a one-state list a vector, which ngspice can index
{{state_vectors}}
let npt = {{points}}
let k = 0
while k < npt
{{state_alter}}
  reset
  op
  let idd = -i(vvdd)
{{state_measure}}  echo "HT $&k idd=$&idd {{state_echo}}"
  destroy all
  let k = k + 1
end
.endc

.end
