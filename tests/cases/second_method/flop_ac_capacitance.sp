* second method: sg13g2_dfrbp_1 pin D small-signal capacitance at DC biases across the swing

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25

.param vdd={{vdd}} bias=0

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 0
vd d 0 dc {bias} ac 1
vreset reset_b 0 {vdd}

* ports in the kit's order Q Q_N CLK D RESET_B VDD VSS
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
let nbias = {{biases}}
let k = 0
while k < nbias
  let b = k * {{vdd}} / (nbias - 1)
  alterparam bias = $&b
  reset
  op

  * Q of the operating point, kept in a variable because ac starts a new plot
  let vq = v(q)
  set qstate = "$&vq"
  ac lin 1 {{frequency}} {{frequency}}

  * i(vd) flows from the pin into the source, so the pin draws -i(vd)
  let cin = -imag(i(vd)) / (2 * pi * {{frequency}})
  echo "HT $&k bias=$&b q=$qstate cin=$&cin"
  destroy all
  let k = k + 1
end
.endc

.end
