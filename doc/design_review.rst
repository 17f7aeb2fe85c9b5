Design review
=============

These are the failing cases that the design review of the plan found, DR-1 to DR-26, each with what it breaks, how the design avoids it and what shows that. DR-16 to DR-26 came from its third and fourth reviews. A case whose part is not built yet points at that part's row in ``signoff/pending`` or at its issue, and stays there until the part lands.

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
     - ``straps`` and ``ties`` in the cell table. ``ring_s``, ``mirror_s`` and ``mirror_l`` tie their source to ``vss`` and pass LVS on both kits in runs S3 and S4. ``tests/test_mirror.py`` refuses a tie on a pin without a strap and onto the other rail, and ``tests/test_generators.py`` refuses it from the command line. The block assembler (``tandemcells/block.py``) draws a cell again with the ties that its instances ask for, and stops with one line on a supply tie to a pin without a strap or onto the other rail (``tests/test_block.py``). The ``stage`` block ties both sources through straps and passes LVS on both kits (runs A1 and A2 in ``doc/blocks.md``).
   * - DR-2
     - With the bias diode inside a cascoded mirror and the cascode gates fed through those cascodes, a ``.op`` or a supply ramp at ss, -40 C and 1.08 V can settle with every current at zero.
     - high
     - The reference is a plain resistor into a plain diode, and each cascode bias comes from an uncascoded copy of it. The supply ramp of the ``ac`` bench shows a bias that never starts as a large CM error.
     - ``bias_track`` is a ``resarray`` from ``vdd`` into a diode unit with nothing in between. The ``bias_ramp`` bench ramps its supply from zero to the low supply in 10 us at ss and ss_hot, both at -40 C, with every node starting at zero. The copy reaches 90 % of its final current at 9.43 us on sky130 (run T4) and 9.37 us on sg13g2 (run T5), and ends at the current of the DC operating point (2.573 and 2.261 uA on sky130, 2.969 and 2.740 uA on sg13g2). The ``ac`` bench of ``ota_sky130`` ramps the supply of the whole OTA, cascode biases included, from zero at all 63 points, and every ramp ends at the balance of the CMFB with a CM error of at most 2.40 mV (run O4). The sg13g2 ramp is ``brief:block:ota_sg13g2``.
   * - DR-3
     - At ss, -40 C and 1.08 V on sg13g2 the outputs sit at 0.54 V, and a CMFB sense pair there leaves its tail almost no voltage, so ``cm_error`` fails.
     - high
     - The ``vcm`` level and the input common mode are datasheet values per kit, each a fixed fraction of ``vdd`` chosen for headroom.
     - On sky130 the ``vcm`` level and the input common mode are 0.57 of ``vdd``, between the headroom of the sense pairs at the bottom of the output range and that of the PMOS side at the top, both at the low supply (run D2 in ``doc/ota-sky130.md``). ``cm_error`` is met at all 63 points and ``cm_error_swing`` at all 126 (run O4). The sg13g2 level stays with ``brief:block:ota_sg13g2`` and its datasheet.
   * - DR-4
     - Under mismatch the open-loop ``ac`` bench turns a 2 mV offset into volts, both outputs rail and the mismatch rows of ``cm_error`` fail.
     - high
     - The ``ac`` bench holds the differential balance with an ideal servo whose corner lies far below 1 Hz and reads its figures above it. The servo's input difference is the offset of ``mc.offset_mv``.
     - The ``ac`` bench of ``ota_sky130`` balances the outputs at the operating point with an ideal servo, an integrator of DC gain 1e6 on a 1 F capacitor, and holds its value for the AC sweep and the ramp. All 20 mismatch samples at tt meet ``cm_error`` with at most 11.43 mV (runs O4 and O6). The ``mc`` bench prints the servo's input difference as ``mc.offset_mv``, whose standard deviation over the 20 samples is 0.775 mV, 0.4 % above the figure that ``studies/ota/offset_hand.py`` combines from the pair, top and sink units held alone at the operating point (run O6). The sg13g2 bench is ``ota_sg13g2:spec``.
   * - DR-5
     - A polarity fault that swaps ``outp`` and ``outn`` at the sense inputs leaves the sensed common mode unchanged, and a true sign flip can still pass because ``.op`` finds the balanced point of the unstable loop. The planted fault is then not caught.
     - high
     - The patch exchanges the sensed common mode and ``vcm`` at the error amplifier, and the CM error and supply current are read at the end of a supply-ramp transient, where a loop of the wrong sign runs to a rail.
     - The fault ``cmfb_polarity`` of ``ota_sky130`` exchanges the output and ``vcm`` at the gates of both sense pairs (``tests/faults/cmfb_polarity.patch``). It fails ``cm_error`` on the schematic at all 63 points, 861 to 1088 mV against the 25 mV limit, where the clean design reads at most 2.39 mV (run O6). Until the layout exists the fault names the schematic item ``spec:cm_error/schematic``.
   * - DR-6
     - A bias diode that is a unit of the mirror array always has its neighbours' length, so the ``tracking`` check compares equal things and the diode-length fault can't even be planted.
     - high
     - The diode is an uncascoded instance of its own in the unit shape. The check compares it with the OTA's devices of its type, and the fault patch changes that instance alone.
     - The unit option ``diode`` of ``mirror``: ``mirror_l`` has the diode as its own instance in the mirror row, and ``test_diode_is_one_unit_of_the_array_shape`` holds its length and width to the array's. LVS matches it on both kits in runs S3 and S4. In the sky130 OTA the diode is ``ota_ndiode``, two units of the pair's shape in a ring cell of its own, apart from the copies in ``ota_nbias``. The ``tracking`` check (``tandemcells/checks/tracking.py``) holds it to the pair and to all 46 copy fingers, and refuses a diode that is cascoded or shares its instance; ``tests/test_tracking.py`` moves the length and width one grid step either way. The fault ``bias_diode_length`` sets the diode alone to L = 2.5 um, and the check fails with its message (run O6).
   * - DR-7
     - Without ``faults`` rows in the pending list, a fault whose aimed row still fails without it fails CI on every landing.
     - high
     - The locked pending list has a ``faults`` row for every configuration, narrowed to the fault that waits.
     - ``signoff/pending`` keeps the ``faults`` row of ``ota_sg13g2``. Both faults of ``ota_sky130`` are caught on the schematic, so it has none (run O6). The ``prims`` configurations plant two faults each, an open and a short in the channel of ``channel_l``, which LVS must catch (runs H2 and H3).
   * - DR-8
     - Sized at typical, 173 uA at tt becomes about 244 uA at ff_rlow, 125 C and 1.98 V on sky130, one CMFB branch short of the 250 uA row, while the UGB falls to 0.63 of typical at ss_rhigh, 125 C and the low supply.
     - high
     - The block is sized at both ends, near 130 uA and 35 MHz typical (37 MHz after DR-26), and its datasheet gives current and UGB at both points.
     - The sky130 schematic draws 126.6 uA and reaches 38.57 MHz at tt, 27 C and 1.8 V. At ff_rlow, 125 C and 1.98 V it draws at most 183.5 uA without the coefficient and 227.3 uA with it. The UGB is at least 25.01 MHz without the coefficient, at ss_rhigh, 125 C and 1.62 V (0.649 of typical), and at least 27.95 MHz with it (run O4). The extracted figures wait for ``brief:block:ota_sky130``, and sg13g2 is ``brief:block:ota_sg13g2``.
   * - DR-9
     - Cascode gates from a stack of two diodes do not fit. Two pfet_01v8 gate voltages need about 2.1 V at tt, and an NMOS cascode at half the supply is in triode at ss, -40 C and 1.62 V.
     - high
     - Each cascode gate sits about one saturation voltage above the device under it, from a low-voltage cascode built of the cascode's own unit (DR-21, DR-25). The mirror has its cascode gate as a pin of its own.
     - The cascode gate ``vc`` is a pin of every mirror (``test_cascode_gate_is_its_own_pin``), and the ``prims`` bench sets it 0.4 V past the mirror gate on sky130 and 0.25 V on sg13g2, which meets ``mirror_error`` at every corner in runs S3 and S4. In the sky130 OTA the cascode gates come from the bias stacks ``ota_pstack`` and ``ota_nstack``, six series elements of two cascode units each (W = 4, L = 1 um), and every ``ac`` and ``swing`` row is met at its points (run O4). The sg13g2 bias is ``brief:block:ota_sg13g2``.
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
     - Run P1 showed the flat body: 73.52, 73.52 and 73.49 kohm at -40, 27 and 125 C. The ``bias_tc`` bench of ``prims_sky130`` (``benches/sky130/xhigh_tc.py``) reruns the bias bench with the coefficient applied to every body, and with it the tracking cell's current spans 0.813 to 1.326 of typical over the transistor corners and temperature at 1.8 V, against 0.946 to 1.061 without (run T4, ``doc/bias-study.md``). The ``ac_tc`` bench of ``ota_sky130`` (``benches/sky130/xhigh_tc.py --twostep``) reruns the ``ac`` bench on a netlist copy whose res_xhigh_po bodies are scaled to the coefficient at the run's temperature and resistor corner, and every ``_tc`` row is met at all 63 points (run O4). The ``swing_tc`` bench does the same for the output-range rows (DR-23).
   * - DR-13
     - No row measures the common-mode loop. A CM loop crossing at 60 MHz with poles at 35 MHz and 120 MHz has about 4 deg of margin while the differential path shows 74 deg and every row passes.
     - medium
     - A ``cmloop`` bench breaks the CM loop for AC at one point on the extracted netlist, and the locked row ``cm_loop_pm`` holds 45 deg at every corner, temperature and supply. The error amplifier's pole is placed for that margin.
     - The ``cmloop`` bench (``benches/cmloop.py``) breaks the loop at the drains of the ``vcm``-side sense devices on a copy of the netlist and combines a voltage and a current injection. ``cm_loop_pm`` is met at all 63 points with at least 65.49 deg at ff_rlow, 125 C and 1.62 V (run O4), and ``studies/ota/cm_step.py`` reads 69.5 deg at tt from a ``vcm`` step against the bench's 68.2 deg. ``tests/test_cmloop.py`` holds the injection on a linear stand-in of known loop gain, and a flipped sense or an extra pole on ``rep`` in a test copy lowers or voids the margin. The extracted item waits for ``brief:block:ota_sky130``.
   * - DR-14
     - Every bench holds the differential output at zero, so a weak-inversion CMFB sense pair passes at balance but saturates at 200 mV a side, and the common mode must then move about 115 mV to give the same correction.
     - medium
     - The output range is stated per kit, the ``swing`` bench holds the outputs at both ends with the servo, and the locked rows ``gain_swing`` and ``cm_error_swing`` apply there. The sense circuit is degenerated or well into strong inversion.
     - The ``swing`` bench is the ``ac`` bench with vod from the rows. ``gain_swing`` is met with at least 64.19 dB and ``cm_error_swing`` with at most 9.23 mV at all 126 points (run O4), the sense pairs being degenerated by 8 um of res_xhigh_po. The extracted items wait for ``brief:block:ota_sky130``.
   * - DR-15
     - With the coefficient applied, the 1.4 times current at ff_rlow, 125 C and 1.98 V on sky130 becomes about 1.75 times. A block at 150 uA typical simulates at 210 uA and passes, yet draws about 260 uA, over the 250 uA row.
     - high
     - The ``ac_tc`` bench reruns the ``ac`` bench on a copy of the extracted netlist with the coefficient at the run's temperature and resistor corner, and the locked ``*_tc`` rows and spread goals hold it to the same limits. The block is sized near 130 uA typical.
     - The ``ac_tc`` bench meets every ``_tc`` row at all 63 points, with a gain of at least 70.61 dB, a UGB of at least 27.95 MHz, a phase margin of at least 67.49 deg, a CM error of at most 2.51 mV and a current of at most 227.3 uA, on a schematic that draws 126.6 uA at tt (run O4). The extracted rows and the UGB spread goals wait for ``brief:block:ota_sky130``, and the output-range rows with the coefficient are DR-23. The bias study measures the reference copy alone at 1.729 times its typical current at ff_rlow, 125 C and 1.98 V with the coefficient, and 1.407 times without (run T4, ``doc/bias-study.md``).
   * - DR-16
     - A CMFB of two sense pairs degenerated to about 11 uS each gives a CM error sigma near 22 mV over 20 mismatch samples at tt, and several samples pass 25 mV. About 0.1 uA of random error in a small CMFB tail or replica sink moves the common mode by 4 to 5 mV.
     - high
     - The CMFB is designed for a sigma of 10 mV or less over the 20 samples at tt, and the samples are run on the schematic before layout. The matching area goes into the units (DR-20), so the sinks are W = 8, L = 4 um, and the replica is a quarter-scale copy of one half of the main branch in the same units.
     - The 20 samples at tt give a CM error of at most 11.43 mV and an rms of 6.65 mV (run O4). W = 8, L = 4 um sinks gave 6.30 mV (run O1) but put a pole on ``rep`` under the CM loop's crossover, so the sinks went back to the input pair's unit (run D3 in ``doc/ota-sky130.md``).
   * - DR-17
     - A sub-hertz servo keeps through a transient the value it was solved at for t = 0, where the supply is zero. The differential loop is then open for the whole ramp, a sample with 1 mV of offset ends far from balance with tens of millivolts of CM error, and the ``swing`` bench judges the wrong output level.
     - high
     - The servo's value is solved at full supply with the servo working and held through the ramp. A run whose vod ends more than 3 mV from its target is refused.
     - ``benches/twostep.py`` holds the servo and refuses such a run, and ``tests/test_twostep.py`` fails a vod error just past the tolerance and passes one just inside it. Every point and sample of run O1 printed its figures.
   * - DR-18
     - On sg13g2 the CM error moves 5 to 7 mV for each mV of ground difference between the main tail, the CMFB tails and the replica sink, because the NMOS units at L = 2 um copy their drain voltage. At about 200 uA one millivolt is 5 ohm, less than a rail between two taps.
     - high
     - The bias diode, the tails, the replica sink and the main sinks sit on one ``vss`` rail segment near one tap of the ring, wide or strapped, and the replica's top gets the same on ``vdd``. The block is extracted with wiring resistance, so the effect is simulated.
     - The floorplan's ``[[rail]]`` groups name the instances that share a rail segment, and the assembler refuses a group that does not stand side by side in one row, where the rings make one band (``tests/test_block.py``). The wide segment near one tap and its extracted effect stay with the OTA's layout (``brief:block:ota_sky130``), and the sg13g2 block with ``brief:block:ota_sg13g2``.
   * - DR-19
     - The sky130 UGB target took the worst point at 0.77 of typical, the gm ratio of the copy with the coefficient. The binding ``ac`` rows run without it, where the worst point falls to about 0.66, so 31 MHz typical leaves about 20.5 MHz before any wiring.
     - high
     - The sky130 block is sized for at least 35 MHz typical on the schematic (37 MHz after DR-26), with its worst current checked with the coefficient.
     - The schematic reaches 38.57 MHz at tt, 27 C and 1.8 V and at least 25.01 MHz at ss_rhigh, 125 C and 1.62 V, and draws at most 227.3 uA with the coefficient (run O4). The extracted figures wait for ``brief:block:ota_sky130``.
   * - DR-20
     - Series strings of units take the sky130 OTA to about 1000 transistor instances. ngspice gives every sky130 instance its own copy of the binned model cards, so the set-up of a deck grows with the square of the count and the runs of one kit and stage take over three CPU hours.
     - high
     - The matching area goes into each unit rather than into more units, so the sky130 OTA stays near 250 transistor instances with its layout dummies. The datasheet gives the count and the time of one ``ac`` run.
     - The schematic holds 209 transistor instances, and the 22 dummies at the row ends and beside the bias diode make 231 in the layout, near 250. One ``ac`` run took 11.2 s with both steps, which are two ngspice set-ups, a 30 us ramp with steps under 20 ns, the operating point, the AC sweep and a 200 us ramp with steps under 50 ns (run O2, in ``doc/ci-budget.md``). The time on the extracted block waits for ``brief:block:ota_sky130``.
   * - DR-21
     - With one unit shape for every PMOS device, the PMOS cascodes at the folding node take the long W = 4, L = 2 um unit too. The cascode pole falls from about 160 to about 42 MHz, the phase margin at ff_rlow, -40 C and 1.98 V is 0.3 deg over the row before any wiring, and the gain at vod = 0.4 V drops under 50 dB with the coefficient.
     - high
     - The bias diode shares its length and finger width with the input pair and every device that copies its current, and each mirror family shares one unit. The cascodes take a shorter unit of their own, and their bias stacks are built of it so that the cascode gates follow it.
     - In the sky130 OTA the cascodes ``ota_pcas`` and ``ota_ncas`` and the stacks ``ota_pstack`` and ``ota_nstack`` use W = 4, L = 1 um, while the pair, the bias copies and the PMOS tops use W = 4, L = 2 um. Every ``ac`` and ``ac_tc`` row is met at all 63 points, with a phase margin of at least 67.49 deg with the coefficient, and the CM loop keeps at least 65.49 deg (run O4). The ``mirror`` primitive takes a cascode unit of its own, shown by ``mirror_m`` in runs M1 and M2 (DR-25). The ``tracking`` check holds the bias diode to the W = 4, L = 2 um unit of the pair and its copies and refuses a cascoded diode (run O6, DR-6).
   * - DR-22
     - The sky130 res_xhigh_po model turns negative tens of volts outside its range, so a DC solve from scratch can settle with a degeneration node near 143 V and a CM error near 0.65 V. A bench that reads that point reports a false value, and the shunts that helped some points converge would be ideal elements in the block.
     - high
     - Every bench starts from the ramped point, a run with any node of the block more than 0.3 V outside the rails prints no figure, and no shunt enters the block. Both ramps keep their time steps under 50 ns (20 ns for the first), because with steps up to 100 ns the measurement ramp could still fall into the false state at ff, -40 C and 1.62 V under the ngspice settings of ``signoff``. A run that still ends there is made again with the ramps' steps at 0.4 and then 0.16 of the deck's, and one that lands there every time prints nothing.
     - ``benches/twostep.py`` judges every node of the block in ``op.ic`` and ``end.ic``, and ``tests/test_twostep.py`` holds the 0.3 V margin with a node just past it and one just inside it. ``tests/test_twostep.py`` also holds the retries. ``blocks/ota/sky130/ota.spice`` has no shunt. In run O4 four runs at ss_rhigh, -40 C and 1.8 V took the second try and every run printed its figures.
   * - DR-23
     - ``ac_tc`` reruns only the ``ac`` bench, so no row runs the output range with the coefficient, although the coefficient took a probe's gain at vod = 0.4 V from 52.0 to 48.4 dB at ff_rlow, 125 C and 1.62 V.
     - medium
     - A ``swing_tc`` bench reruns the ``swing`` bench on the coefficient's netlist copy at -40 and 125 C, and the locked rows ``gain_swing_tc`` and ``cm_error_swing_tc`` hold 50 dB and 25 mV there.
     - ``gain_swing_tc`` is met with at least 59.13 dB at ff_rlow, 125 C, 1.62 V and ``cm_error_swing_tc`` with at most 7.98 mV at all 84 points (run O4). At 0.6 of ``vdd`` the same gain was 51.54 dB, which set the level at 0.57 (run D2).
   * - DR-24
     - Every ``op`` in ngspice starts afresh, so an operating point solved after a good ramp can land on the false state of DR-22 again. Under the 0.3 V guard such a run prints nothing and the ``ac`` rows fail on a design that meets them. Solver options do not help, because the DC equations have more than one solution.
     - high
     - Each bench solves in two steps. The ramp's end is written out for every node, the kit's internal resistor nodes included, as a ``.nodeset``, and the operating point is solved from it without ``noopiter``. The 0.3 V guard stays as the backstop.
     - ``benches/twostep.py`` writes the ramp's end with ``wrnodev`` and solves the operating point from it, and ``tests/test_twostep.py`` reads such a file and refuses a broken one. Every point of the five benches and all 20 mismatch samples printed their figures and met their rows (run O4).
   * - DR-25
     - The plan still put the cascodes on the mirror unit in three places: the ``mirror`` primitive's cascodes, the rule that every unit matches its neighbours of the same type, and a bias stack of units of the same shape. That brings back the thin phase margin of DR-21.
     - high
     - The ``mirror`` primitive takes a cascode unit of its own (``cascode = {w, l}``), and one of its three sizes per kit uses a cascode unit that differs from the mirror unit. Matched devices share a shape, and a bias stack is built of the cascode's unit.
     - ``mirror_m`` on both kits has W = 2.5, L = 0.5 um cascodes under W = 2.5, L = 1 um mirror units and passes sign-off, with ``mirror_error`` at most 0.387 % on sky130 (run M1) and 0.491 % on sg13g2 (run M2). The cascodes and bias stacks of the sky130 OTA are on their own unit (DR-21, run O1).
   * - DR-26
     - With the larger units the worst UGB point is about 0.64 of typical rather than 0.66, so 35 MHz typical leaves about 20.4 MHz after extraction, 2 % over the row.
     - high
     - The schematic aims at 37 MHz typical or more, and the worst current is checked with the coefficient at ff_rlow, 125 C and 1.98 V.
     - The schematic reaches 38.57 MHz at tt, 27 C and 1.8 V and at least 25.01 MHz at its worst point, and draws at most 227.3 uA with the coefficient at ff_rlow, 125 C and 1.98 V (run O4). The extracted figures wait for ``brief:block:ota_sky130``.

Runs S3, S4 and C4 are named in the CI time budget (``doc/ci-budget.md``), and runs T4 and T5 in the datasheets and the bias study. Run P1 was a probe deck outside the repository: one ``sky130_fd_pr__res_xhigh_po_0p35`` of l = 10 um at 1 V, the tt section of the kit's combined ngspice library, ngspice 45, an operating point at each temperature.

Runs M1 and M2 are full sign-off runs of ``prims_sky130`` and ``prims_sg13g2`` at commit 3338d71, with the cascodes of ``mirror_m`` on their own unit, and both ended in SIGNOFF PASS. Run O1 is ``signoff run -j 7 signoff/ota_sky130.toml`` on the work tree at commit 7c696cb, with W = 8, L = 4 um sinks and the levels at 0.6 of ``vdd``. It ran the ``ac`` and ``ac_tc`` benches at all 63 points and 20 mismatch samples at tt on the schematic, and ended in SIGNOFF OPEN with every schematic item passing. Run O4 is the same command at commit d899485 with all five benches (``ac``, ``ac_tc``, ``cmloop``, ``swing`` and ``swing_tc``), and it also ended in SIGNOFF OPEN with every schematic item passing. The items still open there are the extracted ones and the UGB spread goals. Runs D2 and D3 are design runs outside ``signoff``, listed in ``doc/ota-sky130.md``.

Own measurement of two sg13g2 rules
-----------------------------------

Beside the kit's deck that the sign-off runs, ``tandemcells.checks.sg13g2_rules`` measures two rules of the SG13G2 layout rules on every built sg13g2 cell in CI, with klayout.db regions and the values of the kit module.

LU.b
   Every part of an N+ active area outside the n-well must lie within 20 um of a substrate tie, which is P+ active outside the n-well with no gate poly on it. The distance is Euclidean. The ties are grown by a polygon that lies inside the true circle, so a point just past 20 um always fails.

Spacing beside wide metal
   M1.e asks 0.22 um on Metal1 beside a line wider than 0.3 um, and Mn.e 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, both over a parallel run above 1 um. M1.f and Mn.f ask 0.6 um where width and run both pass 10 um, and TM2.bR 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. Wide parts are found by sizing the metal down and up by half the width, and the space is a projection separation check.

In run C4 all nine sg13g2 cells passed. The largest LU.b distance was 3.725 um (``mirror_s`` and ``mirror_l``), the PMOS cells have no N+ active outside the n-well, and the only wide lines are two to five on Metal1 per cell, none of them too close to a neighbour. ``tests/test_sg13g2_rules.py`` holds each rule with cases just past and just inside the limit for width, space and run, and compares one LU.b distance with a hand calculation (16.000 um from a 9.6 by 12.8 um offset).

The script is stricter than the kit's deck on LU.b, where the deck flags only an N+ area that touches no grown tie at all. It does not exempt TopMetal2 under an inductor, which no cell of ours draws.
