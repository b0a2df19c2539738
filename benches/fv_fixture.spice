* Converter testbench around fvc: supply, VREF, bias, clock of frequency f, pin loads and the start
* The deck sets f, start (the differential output that a run starts from) and siemens (1 / 2 RB).

vsupply vdd 0 {vdd}
vreference reference 0 1.3
rreference reference vref 100
iib vdd ib 5u
rib vdd ib 20Meg
* The 5 ns clock edges are built from five 1 ns steps in series, the same ramp, so that ngspice
* takes breakpoints every nanosecond along each edge. With a single pulse at ff_cold it stepped
* across the whole switching of the pump's non-overlap logic in one step of about 1.6 ns, Newton
* diverged there, and every retry started from the diverged PSP solution ("timestep too small",
* trouble with node vref, on about 2 % of edges).
vclock0 clock1 0 pulse(0 {vdd/5} 0.130u 1n 1n {0.5/f-1n} {1/f})
vclock1 clock2 clock1 pulse(0 {vdd/5} 0.131u 1n 1n {0.5/f-1n} {1/f})
vclock2 clock3 clock2 pulse(0 {vdd/5} 0.132u 1n 1n {0.5/f-1n} {1/f})
vclock3 clock4 clock3 pulse(0 {vdd/5} 0.133u 1n 1n {0.5/f-1n} {1/f})
vclock4 clock clock4 pulse(0 {vdd/5} 0.134u 1n 1n {0.5/f-1n} {1/f})
rclock clock clk 1k
xdut clk vref outp outn ib vdd 0 fvc
cloadp outp 0 10p
cloadn outn 0 10p

* Starting point: iinit carries the pump's mean current into the summing nodes for the operating
* point, so that CB starts charged, and is zero from 1 ns on. Holding the nodes with .ic instead
* left ngspice without an operating point at ss_cold and ff_cold.
iinit xdut.sumn xdut.sump pwl(0 {start*siemens} 1n 0)

* The first operating point after a reset fails its gmin and source stepping without a guess, and
* the transient op that ngspice falls back on stops with CB far from charged.
.nodeset v(outp)={1.3+start/2} v(outn)={1.3-start/2} v(xdut.sump)=1.3 v(xdut.sumn)=1.3

* The operating point still fails at ss_cold (NaN in the PSP models at -40 C), and the 10 us
* transient op then left the 940 kHz run 52 mV short of its start. From the first time step bhold
* pulls the output to the start, at most 10 uA, for 4 us (0.2 us with CB), and fades out by 5 us,
* so that every run starts from the extrapolated point whatever the operating point gave. It is
* off in the operating point itself, where an unbounded hold found a false solution.
bhold xdut.sumn xdut.sump i = 100u * max(-0.1, min(0.1, {start} - v(outp) + v(outn)))
+ * (time <= 0 ? 0 : (time < 4e-6 ? 1 : (time < 5e-6 ? (5e-6 - time) * 1e6 : 0)))
