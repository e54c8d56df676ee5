Own rule check failures
=======================

These notes cover the problems met while building ``layout/rules.py``, our
own check of LU.b and the wide-metal spacing.

Shielding hid every wide-line gap
---------------------------------

The first version found no wide-line error in any of its test layouts, a 0.21
um gap beside a 0.35 um Metal1 line included. The wide part of a line is found
by shrinking and regrowing the metal, and its edges are then checked against
the whole metal. KLayout's separation check shields a pair of edges when a
third edge lies between them, and the line's own edge in the metal lies
exactly on the edge under test, so every pair was shielded. The check now runs
with shielding off.

Without shielding, a gap that holds a third line is still checked from edge to
edge. No line fits in a gap under 0.24 um. One can fit under 0.6 um, and then
the whole run counts, even where a short line in the gap would have shielded
part of it. That can only err towards failing, so we accept it. Markers that
touch are merged, so a cluster of gaps counts as one error.
