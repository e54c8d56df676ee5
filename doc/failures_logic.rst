Search logic failures
=====================

These notes cover the problems met while building ``rtl/xo_search.sv``, its
Icarus benches and the ngspice co-simulation smoke deck.

Shift amount truncated to four bits
-----------------------------------

The first version of the wait length used ``wait_sel_q + 4'd5`` as the shift
amount. That sum is self-determined and only four bits wide, so from
``wait_sel = 11`` on the wait would have wrapped to 2^0 cycles. The constant
is now ``5'd5``, which makes the sum five bits wide, and ``tb_gray`` runs a
``wait_sel = 15`` wait through its full 2^20 count to cover it.

Slow Gray decode in Icarus
--------------------------

Decoding the Gray counter with a loop of 20 reduction XORs cost about
25 us of host time per clock cycle in Icarus. The 2^20-cycle run in
``tb_gray`` then took two minutes. The decode is now a five-step prefix XOR
(shifts of 1, 2, 4, 8 and 16), which is five times faster and synthesises to
the same function. The bench no longer decodes the counter either. It keeps
its own binary count and compares the register with the Gray code of it.

Unknown outputs counted before reset
------------------------------------

``tb_reset`` first reported 33 unknown outputs with a correct design. The
counting was switched on one clock cycle before ``rst_n`` fell, while the
flip-flops still held their power-up x. Counting now starts 1 ns after the
reset is asserted, and a run with ``+skip_reset`` shows that the count does
rise when the reset is missing.

Icarus language limits in the benches
-------------------------------------

Icarus 13 rejects associative arrays, unpacked arrays as task arguments and
``before`` as a name (it is a SystemVerilog keyword). The benches use fixed
arrays, module-level queues and other names instead.

Bench log hid the make summary
------------------------------

When a bench crashed, ``make logic`` printed its log on standard output, and
the log holds the bench's own ``failures = 0`` line. A reader of the output
could take that for the summary. Failed logs now go to standard error, so
standard output carries a summary only when every bench has run.

Power-up state lost in co-simulation
------------------------------------

The design review (finding CR1) saw the whole circuit start at code 0 with the
leg off. We found two causes, both in how d_cosim runs Icarus. The shim sets
every input to 0 before time 0, so ``rst_n`` low from the start gives the
logic no falling edge, and the clear of ``xo_search`` acts only on one. Also,
d_cosim holds every output low at the operating point and until the first
time step is accepted, whatever the Verilog does, so even a cleared logic
could not give the operating point leg on and code 31.

The dead-crystal bench with the former feed (the subcircuit the lock bench
carried before, schematic, tt) showed code 0 and the leg off at time 0, all
through the reset and 3 us after its release. The RTL is unchanged. The
co-simulation now runs the testbench shell ``xo_search_cosim``
(``benches/xo_search_cosim.sv``), which holds the logic's reset high only
until every process of time 0 waits on it and then lets it follow ``rst_n``.
That gives the clear its edge within time 0. The shell also sends
``leg_en``, ``code`` and ``sample`` inverted, and the ``~`` on those d_cosim
ports turns them back, so the outputs that d_cosim holds low read as the reset
state. Every whole-circuit deck includes the one subcircuit in
``benches/search_cosim.spice``. The dead bench now shows leg on and code 31
at time 0 and all through the reset at every corner
(``signoff sim signoff/nerite.toml dead --corner tt,ss_cold,ff_hot``,
schematic).
