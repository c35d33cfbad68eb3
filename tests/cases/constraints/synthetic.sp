* synthetic bisection: each trial passes or fails on the bisected x alone
* The control text is the product's own. A trial reaches the new level where x is at least the
* point's xstar, or, with by_delay set, always reaches it and is slow where x is below xstar.

.param x=0
vx xnode 0 {x}
rx xnode 0 1k

.control
set num_threads=1
{{bisection}}
.endc

.end
