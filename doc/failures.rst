Design failures
===============

Each note gives what failed, its cause and the fix. They are kept in the order
they were met.

Flip-flops updating on the falling clock edge
---------------------------------------------

The first transistor run of ``vga_ctrl``, with phi1 from a 1 kOhm source and
20 ns edges, showed the taps at ``1100`` and a make-before-break overlap of
three periods instead of one. The slow edge left the master and slave latches
of the kit's flip-flops open together for long enough that data raced through
on the falling edge. With 1 ns edges the same netlist behaved. We put one
``sky130_fd_sc_hd__clkbuf_1`` on phi1 inside the block, instantiated under
``SYNTHESIS`` only, so every flip-flop sees a sharp edge.

Floating phase-lead capacitor
-----------------------------

An unselected phase-lead capacitor first hung on ``out`` with its other plate
floating. The plate drifted, and when its code was taken it dumped its charge
into the virtual ground, a kick of -65 mV in an open-loop test. An unselected
capacitor is now shorted to ``out`` by a switch driven from the inverted tap,
which cut the kick to 5 to 11 mV without loading the ladder.
