Flow failures
=============

These notes cover the problems met while taking ``xo_search`` through the
stock ORFS flow with ``flow/run_flow.py``.

Core too small for the cell area
--------------------------------

The first floorplan had the smallest core that the power ring accepts, 100 um
on a side. Synthesis gives 573 cells and 7600 um2, so placement ended at 83%
utilisation. The detailed router started from 323 violations and needed
134 s to clear them, and the whole run took 3 min 22 s. The core is now
130 um on a side (49% utilisation). Routing then starts from 181 violations
and the run takes about 2 min 35 s.

Completion line of the router
-----------------------------

The first reader of the route log looked for the ``Took N seconds:
detailed_route`` line as proof that routing had finished. ORFS prints that
line only when a command runs for 5 s or more, so a fast route would have been
reported as unfinished. The reader now waits for ``DRT-0198 Complete detail
routing`` and takes the last violation count before it, because antenna repair
can run the router a second time. The count must also match the number of
entries in ``5_route_drc.rpt``.

Liberty of the kit and of the platform differ
---------------------------------------------

The ORFS platform carries its own copy of the sg13g2_stdcell Liberty
(revision 0.1.3), while the kit has revision 0.1.4 with renamed footprints
and other ``sdf_cond`` strings. We point the flow at the kit files for the
slow, fast and typical corners, so the flow repairs against the same timing
that the kit user will see. The platform LEF is kept.

One unannotated driver after extraction
---------------------------------------

``report_parasitic_annotation`` on the final database lists one unannotated
driver, ``clkload0/Y``. It is the dummy load that CTS places to balance the
tree, and its output drives nothing. The timing script therefore does not
fail on annotation, but it does fail when ``check_setup`` reports anything.
