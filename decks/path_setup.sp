* headtail path setup: {{launch}} into {{driver}} {{wire}} into {{capture_pin}} of {{capture}} at {{corner}}, {{edge}} launch
* Each point sets the wire of one length and finds the arrival at the capture pin with the capture
* flop's clock held low. It then bisects the capture edge against that arrival and prints one tagged
* line for the arrival and one for every transient of the bisection.

{{circuit}}

* capture flop clock
* A priming pulse 1.5 ns before the launch under test stores the old value while the capture pin
* holds it. The capture edge follows the capture pin's 50% crossing (tdata) by x, and the clock
* stays low from the priming pulse to that edge, as in the characteriser's setup decks.
.param tl={{launch_edge}} tcp={tl-1.5n} tdata={tl+1n} x={{reference_x}}
vcap cclk 0 pwl(0 0 {tcp-tr/2} 0 {tcp+tr/2} {vdd} {tcp+tr/2+high} {vdd} {tcp+1.5*tr+high} 0
+ {tdata+x-tr/2} 0 {tdata+x+tr/2} {vdd})

.control
set num_threads=1
{{bisection}}
.endc

.end
