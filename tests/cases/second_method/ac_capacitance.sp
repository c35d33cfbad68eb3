* second method: sg13g2_buf_4 pin A small-signal capacitance at DC biases across the swing

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25

.param vdd={{vdd}} bias=0

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 dc {bias} ac 1

* ports in the kit's order X A VDD VSS
xdut out in vdd vss sg13g2_buf_4
cload out 0 {{load}}

.control
set num_threads=1
let nbias = {{biases}}
let k = 0
while k < nbias
  let b = k * {{vdd}} / (nbias - 1)
  alterparam bias = $&b
  reset
  ac lin 1 {{frequency}} {{frequency}}

  * i(vin) flows from the pin into the source, so the pin draws -i(vin)
  let cin = -imag(i(vin)) / (2 * pi * {{frequency}})
  echo "HT $&k bias=$&b cin=$&cin"
  destroy all
  let k = k + 1
end
.endc

.end
