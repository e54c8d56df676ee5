Layout failures of xo_dac
=========================

These are the faults we met while drawing the DAC in Magic Tcl
(``layout/xo_dac.tcl``), with their cause and the fix that was kept. The error
counts come from the kit's two KLayout decks (``ihp-sg13g2.drc`` and
``sg13g2_maximal.drc``, flat mode, one thread each), run straight from
KLayout on the GDS of ``make layout-dac`` while drawing.
``signoff run signoff/xo_dac.toml`` runs the same decks and now finds no
error.

Metal2 of the generator's own strip vias
----------------------------------------

With its default settings the kit's Magic generator puts Via1 and Metal2 on
every source and drain strip and on the gate strap. On a 1 um finger the
Metal2 of a strip ends 0.105 um below the Metal2 of the gate strap, under the
0.21 um of M2.b, so a lone unit device already failed DRC five times. The
devices are now drawn with ``viasrc 0 viadrn 0 viagate 0``, and the script
places its own via stacks at heights where the pads keep their spacing: the
source pads low on the strip, the drain pads high, and the gate via on the
strap between the first two strips, clear of both.

Least area of the pads inside a via stack
-----------------------------------------

The first full layout had 666 M2.d and 44 M3.d errors. A Metal2 or Metal3
pad that only joins two stacked vias was 0.3 by 0.3 um, 0.09 um2, under the
least area of 0.144 um2. Those middle pads are now 0.5 um tall (0.15 um2),
along the strip, where nothing else runs on that layer.

Notch where a dummy's gate meets its source
-------------------------------------------

Each dummy ties its gate strap to its first source strip with a short piece
of Metal1. Ending that piece 0.135 um inside the strap left a step a few
nanometres wide against the generator's strap edge, and every dummy gave two
M1.a errors (58 in all). The piece now runs to the top edge of the strap.

Layout failures of xo_core
==========================

The core is drawn by ``layout/xo_core.tcl`` (``make layout-core``). The
match below comes from ``signoff extract signoff/xo_core.toml xo_core`` run
while drawing, and the bench runs from ``signoff sim signoff/xo_core.toml
core --out build/sim_core -j 2``.

Dummy fingers left floating
---------------------------

Each end of Mn has a one-finger dummy that shares Mn's outer source strip,
with its gate tied by Metal1 to its own outer strip. The first extraction
found three sg13_lv_nmos where the schematic has one, and two extra nets,
each holding one dummy's gate and outer strip. Nothing tied that outer strip
to vss, so the dummies were not shorted and the match kept them. The outer
strips now take vias to the vss bar on Metal2, like Mn's source strips, and
the match passes with the schematic unchanged.

Servo of the core bench settled below vss
-----------------------------------------

The ``core`` bench holds xo at 0.6 V with a current servo at mid while it
reads Mn's transconductance. With a linear servo of 10 to 100 mA/V every run
(schematic and extracted) settled with mid near -9 V and Mn off. The servo
read 40 uA, and the rest of the drive left through the body terminal of
rhigh, which the model lets conduct that far below vss. A
``.nodeset`` of 0.5 V on xi and mid did not move the operating point. The
servo is now limited to 5 uA with a tanh, which cannot pull mid that far,
and the bench fails when the sink takes more than 5% of the drive or xo
strays more than 10 mV from 0.6 V.
