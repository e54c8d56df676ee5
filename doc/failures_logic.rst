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
