* SIMULATOR
* With trapezoidal integration the kit's flip-flops take data at the falling clock edge,
* and without a femtofarad on every node a flip-flop takes its neighbour's new state at
* the same edge, so both are kept, with the stepped clock edges of clock.spice.
* Without a charge tolerance the taps ran two periods ahead of the RTL at tt. 1 fC held
* them too at a third less CPU time than the 0.1 fC used before.
* The femtofarad is far below the wire loads already estimated.
* The default charge tolerance, twice the default truncation tolerance, trapezoidal
* integration and bypass each put the taps off the RTL's or moved THD (failure notes).
.option method=gear cshunt=1e-15 chgtol=1e-15
* Sparse, not KLU: KLU returned wrong solutions once the start's holds joined the
* extracted core's gates, and the transient stalled at a clock edge.
.option sparse

* REFRESH CLOCK
* 8 us period, phi1 high 4.5 us, phi2 high 2.5 us, 0.5 us gaps, 20 ns edges, 1 kOhm source.
.include benches/clock.spice
rphi1 phi1_drive phi1 1k
rphi2 phi2_drive phi2 1k

* SIGNAL, GAIN BITS, HOLD, RESET
rsource source in 1k
rg1 g1_drive g1 1k
rg0 g0_drive g0 1k
rhold hold_drive hold 1k
rreset reset_drive rst_n 1k

* DEVICE UNDER TEST
xvga in out vcm vdd vddo vaux 0 phi1 phi2 g1 g0 hold rst_n vga
cload out 0 10p
