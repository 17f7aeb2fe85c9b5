Design review
=============

These are the failing cases that the design review of the plan found, DR-1 to DR-15, each with what it breaks, how the design avoids it and what shows that. A case whose part is not built yet points at that part's row in ``signoff/pending`` or at its issue, and stays there until the part lands.

Severity is high where a binding row of the specification or the sign-off itself fails, medium where a figure or a check is wrong while every row still passes, and low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - shown by, or where it will be
   * - DR-1
     - The OTA ties a mirror source to ``vss``, but every pin is a met2 stub facing a channel and no supply enters a channel, so the source floats and LVS fails.
     - high
     - The cell table marks the pins that may tie to a rail. The generator draws such a pin as a strap onto the row rail, and the assembler stops with a message on a supply tie to a pin without a strap.
     - ``straps`` and ``ties`` in the cell table. ``ring_s``, ``mirror_s`` and ``mirror_l`` tie their source to ``vss`` and pass LVS on both kits in runs S3 and S4. ``tests/test_mirror.py`` refuses a tie on a pin without a strap and onto the other rail, and ``tests/test_generators.py`` refuses it from the command line. The assembler's own message comes with the block (``brief:block:ota_sky130``).
   * - DR-2
     - With the bias diode inside a cascoded mirror and the cascode gates fed through those cascodes, a ``.op`` or a supply ramp at ss, -40 C and 1.08 V can settle with every current at zero.
     - high
     - The reference is a plain resistor into a plain diode, and each cascode bias comes from an uncascoded copy of it. The supply ramp of the ``ac`` bench shows a bias that never starts as a large CM error.
     - ``bias_track`` is a ``resarray`` from ``vdd`` into a diode unit with nothing in between. The ``bias_ramp`` bench ramps its supply from zero to the low supply in 10 us at ss and ss_hot, both at -40 C, with every node starting at zero. The copy reaches 90 % of its final current at 9.43 us on sky130 (run T4) and 9.37 us on sg13g2 (run T5), and ends at the current of the DC operating point (2.573 and 2.261 uA on sky130, 2.969 and 2.740 uA on sg13g2). The OTA's own ramp, with its cascode biases, is ``brief:block:ota_sky130`` and ``brief:block:ota_sg13g2``.
   * - DR-3
     - At ss, -40 C and 1.08 V on sg13g2 the outputs sit at 0.54 V, and a CMFB sense pair there leaves its tail almost no voltage, so ``cm_error`` fails.
     - high
     - The ``vcm`` level and the input common mode are datasheet values per kit, each a fixed fraction of ``vdd`` chosen for headroom.
     - ``brief:block:ota_sg13g2`` and its datasheet.
   * - DR-4
     - Under mismatch the open-loop ``ac`` bench turns a 2 mV offset into volts, both outputs rail and the mismatch rows of ``cm_error`` fail.
     - high
     - The ``ac`` bench holds the differential balance with an ideal servo whose corner lies far below 1 Hz and reads its figures above it. The servo's input difference is the offset of ``mc.offset_mv``.
     - ``ota_sky130:spec`` and ``ota_sg13g2:spec`` (the ``ac`` bench is not written yet).
   * - DR-5
     - A polarity fault that swaps ``outp`` and ``outn`` at the sense inputs leaves the sensed common mode unchanged, and a true sign flip can still pass because ``.op`` finds the balanced point of the unstable loop. The planted fault is then not caught.
     - high
     - The patch exchanges the sensed common mode and ``vcm`` at the error amplifier, and the CM error and supply current are read at the end of a supply-ramp transient, where a loop of the wrong sign runs to a rail.
     - ``brief:fault:cmfb_polarity``.
   * - DR-6
     - A bias diode that is a unit of the mirror array always has its neighbours' length, so the ``tracking`` check compares equal things and the diode-length fault can't even be planted.
     - high
     - The diode is an uncascoded instance of its own in the unit shape. The check compares it with the OTA's devices of its type, and the fault patch changes that instance alone.
     - The unit option ``diode`` of ``mirror``: ``mirror_l`` has the diode as its own instance in the mirror row, and ``test_diode_is_one_unit_of_the_array_shape`` holds its length and width to the array's. LVS matches it on both kits in runs S3 and S4. The check and the fault are ``brief:check:tracking`` and ``brief:fault:bias_diode_length``.
   * - DR-7
     - Without ``faults`` rows in the pending list, a fault whose aimed row still fails without it fails CI on every landing.
     - high
     - The locked pending list has a ``faults`` row for every configuration, narrowed to the fault that waits.
     - ``signoff/pending`` keeps the ``faults`` rows of ``ota_sky130`` and ``ota_sg13g2``. The ``prims`` configurations plant two faults each, an open and a short in the channel of ``channel_l``, which LVS must catch (runs H2 and H3).
   * - DR-8
     - Sized at typical, 173 uA at tt becomes about 244 uA at ff_rlow, 125 C and 1.98 V on sky130, one CMFB branch short of the 250 uA row, while the UGB falls to 0.63 of typical at ss_rhigh, 125 C and the low supply.
     - high
     - The block is sized at both ends, near 130 uA and 35 MHz typical, and its datasheet gives current and UGB at both points.
     - ``brief:block:ota_sky130``, ``brief:block:ota_sg13g2``.
   * - DR-9
     - Cascode gates from a stack of two diodes do not fit. Two pfet_01v8 gate voltages need about 2.1 V at tt, and an NMOS cascode at half the supply is in triode at ss, -40 C and 1.62 V.
     - high
     - Each cascode gate sits about one saturation voltage above the device under it, from a low-voltage cascode of units of the same shape. The mirror has its cascode gate as a pin of its own.
     - The cascode gate ``vc`` is a pin of every mirror (``test_cascode_gate_is_its_own_pin``), and the ``prims`` bench sets it 0.4 V past the mirror gate on sky130 and 0.25 V on sg13g2, which meets ``mirror_error`` at every corner in runs S3 and S4. The OTA's own bias of it is ``brief:block:ota_sky130`` and ``brief:block:ota_sg13g2``.
   * - DR-10
     - Magic's resistance extraction can fail on cells with no transistor, which would leave ``pex`` open for good.
     - high
     - The resistor and capacitor cells keep ``parasitics = "c"``, and a hand figure bounds their wiring resistance. The channel cells hold a row of MOS devices on each side of the channel, so they are extracted with ``"rc"`` like the MOS cells.
     - The MOS cells use ``"rc"`` and ``pex`` passes on all nine cells of each kit in runs S3 and S4, and on the three channel cells of each kit in runs H2 and H3. The resistor arrays pass ``pex`` with ``"c"`` in runs S5 and S6 and the MIM arrays in runs K5 and K6, and each datasheet bounds their wiring resistance by hand.
   * - DR-11
     - Removing a floorplan ring around a row of pairs is caught by nothing, since each pair keeps its own ring and the kit's LU.b is met by rings within 20 um.
     - high
     - The fault drops the only ring around a row of mirror devices, and the ``rings`` check alone claims it.
     - The ``rings`` check runs on every MOS cell of both kits in CI (run C4), and ``tests/test_rings.py`` fails a ring with a one-step gap and a ring of the wrong ties on each kit. The fault itself is ``brief:fault:guard_ring_removed``.
   * - DR-12
     - ngspice applies nothing of the temperature coefficient that the sky130 res_xhigh_po body carries on a voltage-dependent expression, so the simulated resistance is flat with temperature.
     - medium
     - The binding rows run a second time on a netlist copy whose res_xhigh_po bodies carry the coefficient (DR-15).
     - Run P1 showed the flat body: 73.52, 73.52 and 73.49 kohm at -40, 27 and 125 C. The ``bias_tc`` bench of ``prims_sky130`` (``benches/sky130/xhigh_tc.py``) reruns the bias bench with the coefficient applied to every body, and with it the tracking cell's current spans 0.813 to 1.326 of typical over the transistor corners and temperature at 1.8 V, against 0.946 to 1.061 without (run T4, ``doc/bias-study.md``). The rerun of the OTA's binding rows is ``review:xhigh_po_tempco``.
   * - DR-13
     - No row measures the common-mode loop. A CM loop crossing at 60 MHz with poles at 35 MHz and 120 MHz has about 4 deg of margin while the differential path shows 74 deg and every row passes.
     - medium
     - A ``cmloop`` bench breaks the CM loop for AC at one point on the extracted netlist, and the locked row ``cm_loop_pm`` holds 45 deg at every corner, temperature and supply. The error amplifier's pole is placed for that margin.
     - ``review:cm_loop_pm``.
   * - DR-14
     - Every bench holds the differential output at zero, so a weak-inversion CMFB sense pair passes at balance but saturates at 200 mV a side, and the common mode must then move about 115 mV to give the same correction.
     - medium
     - The output range is stated per kit, the ``swing`` bench holds the outputs at both ends with the servo, and the locked rows ``gain_swing`` and ``cm_error_swing`` apply there. The sense circuit is degenerated or well into strong inversion.
     - ``review:output_range``.
   * - DR-15
     - With the coefficient applied, the 1.4 times current at ff_rlow, 125 C and 1.98 V on sky130 becomes about 1.75 times. A block at 150 uA typical simulates at 210 uA and passes, yet draws about 260 uA, over the 250 uA row.
     - high
     - The ``ac_tc`` bench reruns the ``ac`` bench on a copy of the extracted netlist with the coefficient at the run's temperature and resistor corner, and the locked ``*_tc`` rows and spread goals hold it to the same limits. The block is sized near 130 uA typical.
     - ``review:xhigh_po_tempco``, ``brief:block:ota_sky130``. The bias study measures the reference copy alone at 1.729 times its typical current at ff_rlow, 125 C and 1.98 V with the coefficient, and 1.407 times without (run T4, ``doc/bias-study.md``).

Runs S3, S4 and C4 are named in the CI time budget (``doc/ci-budget.md``), and runs T4 and T5 in the datasheets and the bias study. Run P1 was a probe deck outside the repository: one ``sky130_fd_pr__res_xhigh_po_0p35`` of l = 10 um at 1 V, the tt section of the kit's combined ngspice library, ngspice 45, an operating point at each temperature.

Own measurement of two sg13g2 rules
-----------------------------------

Beside the kit's deck that the sign-off runs, ``tandemcells.checks.sg13g2_rules`` measures two rules of the SG13G2 layout rules on every built sg13g2 cell in CI, with klayout.db regions and the values of the kit module.

LU.b
   Every part of an N+ active area outside the n-well must lie within 20 um of a substrate tie, which is P+ active outside the n-well with no gate poly on it. The distance is Euclidean. The ties are grown by a polygon that lies inside the true circle, so a point just past 20 um always fails.

Spacing beside wide metal
   M1.e asks 0.22 um on Metal1 beside a line wider than 0.3 um, and Mn.e 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, both over a parallel run above 1 um. M1.f and Mn.f ask 0.6 um where width and run both pass 10 um, and TM2.bR 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. Wide parts are found by sizing the metal down and up by half the width, and the space is a projection separation check.

In run C4 all nine sg13g2 cells passed. The largest LU.b distance was 3.725 um (``mirror_s`` and ``mirror_l``), the PMOS cells have no N+ active outside the n-well, and the only wide lines are two to five on Metal1 per cell, none of them too close to a neighbour. ``tests/test_sg13g2_rules.py`` holds each rule with cases just past and just inside the limit for width, space and run, and compares one LU.b distance with a hand calculation (16.000 um from a 9.6 by 12.8 um offset).

The script is stricter than the kit's deck on LU.b, where the deck flags only an N+ area that touches no grown tie at all. It does not exempt TopMetal2 under an inductor, which no cell of ours draws.
