Design review findings
======================

Before any design work, the plan of the biquad section went through the design
review of the architecture, which left seven findings. The plan was changed
where each finding called for it, and no requirement or limit was eased. The
table gives each finding with the case that failed, the change made and the
run that now catches it. Where the run belongs to a later part of the work,
the table says so. Until that part lands, you should treat the finding as
fixed on paper but not yet exercised.

.. list-table::
   :header-rows: 1
   :widths: 14 9 27 28 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1\. Ladder centring (the design review of the architecture, finding 1)
     - Blocker
     - At the slow corner (1.08 V) code 0 lands at 36.2 to 36.9 MHz, under
       the 38 MHz edge, so the tuning row gives 0 against 0.95. The 600 MHz
       GBW with the Q lead pulls f-3dB down by about 8%, and the switch grows
       from 122 Ω at tt to 202 Ω at slow.
     - Every resistor is scaled by about 0.92 (R_0 near 2.5 kΩ) with the 7%
       steps kept. ``wintab.design.filter`` sizes the ladder from the
       simulated section, including the switch at its corner, finite GBW and
       DC gain, the lead and the second-order temperature term of rppd, and
       must leave at least 2% past the worst corner at both ends. The plan's
       span within 3.6% is corrected to 0.764 to 1.312.
     - Now on the schematic. ``tests/test_filter.py`` holds the filter
       module's section model against the schematic's complex response at
       30 MHz at slow code 0 and fast code 7 at 1.08 V (within 0.2% and
       1.7°, and 0.7% and 3.2°) and asserts the 2% margins (code 0 keeps
       2.4% beyond slow_cold, code 7 keeps 11.0% beyond fast at 1.08 V).
       The tuning row reads 1.00 at slow and fast at 1.08 V over 40 samples
       each on the schematic. After extraction it comes with the section's
       layout.
   * - 2\. Eighth-width switch fault (the design review of the architecture,
       finding 2)
     - Blocker for an acceptance line
     - Switches of 1.25 µm at the summing nodes give -84, -72, -64 and
       -95 dBc at tt, slow, ss at -40 °C and fast, well inside the -50 dBc
       limit. Differential operation cancels the even orders, and the
       opposite signals in R1 and R3 at 1 MHz cancel the odd orders.
     - The switches stay at the summing nodes because moving them would
       weaken the design. The thd bench measures at the code that tunes the
       corner. A corner with no such code prints no ``thd_dbc`` and fails
       the row, and ``thd_nearest_dbc`` records the distortion at the nearest
       code. The fault is caught through the lost tuned code at tt and slow.
       Distortion alone stays near -72 dBc.
     - Now on the schematic, through ``tests/faults/switch_eighth_width.patch``
       and its ``[[fault]]`` entry (fails spec:thd), which the sign-off
       run catches. With the patch and the centred leads code 0 reaches
       only 37.77 MHz at tt and 28.09 MHz at slow, so neither corner has a
       tuned code and neither prints ``thd_dbc``. ``thd_nearest_dbc`` reads
       -81.5 and -70.3 dBc there, and fast still tunes at code 3 with
       -82.7 dBc (``signoff sim signoff/biquad.toml ac thd --schematic
       --corner NAME --samples 0`` on a patched copy). Near -80 dBc the
       thd bench's figures are upper bounds set by the bench, whose
       one-period average counts both end points of the period (the
       section document, section Benches).
   * - 3\. Sign of H(s) and the Q reading (the design review of the
       architecture, finding 3)
     - Serious
     - As built, the gain from (inp - inn) to (lpp - lpn) is +1 at DC and
       the phase falls from 0 to -180°, against a minus sign in the plan.
       A Q measure at -90° then finds no crossing and voids the run, and a
       model signed from the plan fails against a correct build.
     - H(s) has a plus sign for the ports as built. Q was first read where
       the phase has moved 90° away from its value at 100 kHz, and is now
       the pole Q from a fit of the complex response, which does not depend
       on the sign (see the review of the layout step, finding 1). The
       model takes its sign from the measured phase.
     - Partly now. ``tests/test_filter.py`` compares complex values at
       30 MHz between the filter module and the schematic, which a flipped
       sign would miss by 180°. ``tests/test_section_benches.py`` reads Q
       with the outputs swapped on an ideal lowpass. The model comparison
       of the Verilog-A view comes later.
   * - 4\. Noise budget (the design review of the architecture, finding 4)
     - Blocker
     - At the slow corner, code 7, an 80 µm / 0.5 µm PMOS pair at 72 µA a
       side gives 10.5 nV/√Hz at 1 MHz, mostly flicker noise. Scaled by
       3.16 to 33.2 nV/√Hz and added to the 30.2 nV/√Hz of the banks, it
       gives a total of 44.9 nV/√Hz against 40.
     - The first stage runs near 150 µA a side with L of 0.5 µm or more. The
       op-amp target is 7.5 nV/√Hz at the slow corner, pair and loads
       included. With the scaling of finding 1 the banks drop to about
       29 nV/√Hz and the total to about 37.5 nV/√Hz.
     - Now. The rows ``oa1_noise`` and ``oa2_noise`` (at most 7.5 nV/√Hz at
       1 MHz) with ``benches/oa1_noise.sp`` and ``benches/oa2_noise.sp``,
       run by ``signoff run signoff/biquad.toml`` on the extracted op-amp
       cells at tt, slow and fast. They are met: 7.25 nV/√Hz (OA1) and
       6.63 nV/√Hz (OA2) at slow. The pair runs at 150 µA a side but is
       0.3 µm long, not 0.5 µm, to reach the GBW of finding 5 (see the
       op-amp's document). The section noise row at every code comes in a
       later part with the section's schematic benches.
   * - 5\. GBW and phase margin (the design review of the architecture,
       finding 5)
     - Blocker
     - An output stage at 228 µA a side driving 0.88 pF a side (a 0.5 pF
       bench load, C2 in series with the summing node and the CMFB sense)
       has its second pole near 338 MHz against a 600 MHz crossover. The
       phase margin is about 29°, or 47° with a nulling zero, before the
       bcs corner is even applied.
     - OA1 and OA2 each get an output stage sized for its own load. The
       bench load stands for the next section's R1 bank at its middle code
       plus about 200 µm of wiring (3.2 kΩ to vcm and 0.2 pF). Every op-amp
       must reach 50 dB DC gain, 55° differential and 45° common-mode phase
       margin at every corner in its own feedback network.
     - Now. The rows ``oa1_dc_gain``, ``oa1_gbw``, ``oa1_pm``,
       ``oa1_cm_pm`` and the same for OA2, from ``benches/oa1_loop.sp`` and
       ``benches/oa2_loop.sp``, which take the Middlebrook loop gain in each
       op-amp's feedback network, and ``benches/oa1_cmloop.sp`` and
       ``benches/oa2_cmloop.sp``, which break the CMFB loop inside a copy of
       each cell, in the same sign-off run. Gain runs at tt, slow and fast,
       both margins also at slow_cold and fast_mos_slow_rc, and the 600 MHz
       GBW row at tt. The DC-gain rows are binding and missed (37.7 dB at
       worst, OA2 at slow), and stand on the pending list as out of reach
       after four recorded attempts in the op-amp's document. GBW and both
       margins were met while the benches held single MIM devices behind
       short leads. With the section's own leads and capacitor arrays,
       OA1's GBW reads 597.1 MHz at tt and the differential margins 46.1°
       (OA1) and 54.1° (OA2) at worst on the extracted cells, and these rows
       are on the pending list (the op-amp's document, Leads and arrays of
       the section).
   * - 6\. Supply current (the design review of the architecture, finding 6)
     - Blocker
     - With findings 4 and 5 fixed, an op-amp draws about 0.8 mA and the
       section about 1.8 mA at tt. A constant-gm reference feeding every
       stage grows about 1.9 times at 125 °C with rppd 10% low, which gives
       3.4 mA against 3 mA at slow_mos_fast_rc.
     - The constant-gm reference feeds only the first stages and the CMFB,
       whose gm must track 1/RC. The output stages take a current that
       varies by at most 1.3 times over every corner and crossing. The
       budget is 1.8 mA at tt and 2.75 mA at slow_mos_fast_rc.
     - Partly now. The op-amp takes its output-stage current on ``ibo``,
       apart from the first-stage and CMFB reference on ``ibp``. The bias
       cell feeds ``ibo`` from a Vsg/R reference, held by the bias_ibo row
       (22 to 28.6 µA at tt, slow and fast). Over all seven corners the
       extracted ``ibo`` spans 1.34 times, short of the 1.3 of the fix (see
       the bias document, section Results). The op bench at every corner
       and the four crossings comes later with the section.
   * - 7\. Quarter-width pair fault (the design review of the architecture,
       finding 7)
     - Serious, for an acceptance line
     - At a quarter of the width and the same current the pair's gm drops
       to 0.6 of nominal and the DC gain from 80 to 48. With the lead set
       for Q = 1.30 at tt, Q reads 1.396, 1.359 and 1.329 at code 0, the
       middle code and code 7, inside the 1.17 to 1.43 row.
     - The 50 dB DC-gain target of finding 5 makes Q react more to lost
       GBW. No margin of the nominal design is given up to catch the fault.
     - Now on the schematic, and missed. ``tests/faults/opamp_quarter_width.patch``
       and its ``[[fault]]`` entry (fails spec:q) draw both input pairs at
       a quarter of their width. On the schematic, with the centred leads,
       the pole Q reads 1.276 to 1.283 at tt, 1.290 to 1.306 at slow and
       1.254 to 1.273 at fast over the eight codes, a little lower than the
       nominal 1.280 to 1.286, 1.300 to 1.321 and 1.256 to 1.276 and inside
       the row (``signoff sim signoff/biquad.toml ac --schematic --corner
       NAME --samples 0`` on a patched copy). The smaller pair also takes
       three quarters of its gate capacitance off the summing node, which
       is the likely reason that Q falls, though no run separates the two
       effects. The DC-gain rows are missed (44 dB at tt), so the extra
       sensitivity this finding counted
       on is not there either. The fault stays a listed miss.

Not reached by the review
-------------------------

The design review of the architecture stopped short of the items below. Each
of them is open, and no test covers it yet.

- Start-up of the bias on 1 µs and 100 µs supply ramps is run by
  ``benches/bias_startup.sp`` (rows bias_start_1us and bias_start_100us),
  and the op-amps' recovery in the Thomas loop by ``benches/loop_recovery.sp``.
  The section as a whole with its own bias is not run on a ramp yet.
- A change of the tuning code while the filter runs is open.
- Recovery from overload is open.
- The library's handling of bad inputs is covered for the quantity fields
  of every cell by ``tests/test_units.py`` and ``tests/test_opamp.py``.
- PSRR is measured by ``benches/psrr.sp`` on the section's schematic
  under mismatch: 60.7 dB at worst over 20 samples at tt, against the
  40 dB stretch row.
- CI time is open. With the section on its schematic, one
  ``signoff run signoff/biquad.toml`` takes 115 minutes of processor time
  (20 min 39 s on six workers), most of it in the tuning row's 80
  samples, and the extracted netlist will take longer.

Second review of the plan
-------------------------

A second reading of the plan raised three cases without simulating them.
Each was run as the shortest simulation that could show it.

.. list-table::
   :header-rows: 1

   * - Case
     - What was run
     - Result
     - Where it stands
   * - 1\. The section latches with its outputs high at slow_cold.
     - ``benches/loop_recovery.sp``: the two extracted op-amps in the
       Thomas loop with kit rppd and MIM devices and ideal references (no
       banks, no bias cell). The outputs are forced to VDD by ``.ic`` and
       released, and the supply is ramped in 1 µs, at tt, slow, fast and
       the four crossings, and in 100 µs at tt and slow_cold, with
       ``signoff sim``. The row ``loop_settle_us`` holds the later of the
       two settling times to 5 µs at tt, slow and fast.
     - No latch. Released from VDD the outputs reach their end state within
       22 ns, and within 0.85 µs of the start of a 1 µs ramp. The 100 µs
       ramps end in the same state. With the CMFB of the op-amp document,
       section Common-mode accuracy, that state lies within 7.7 mV of vcm at
       every corner and crossing, so ``settle_us`` reads 0.54 to 0.85 µs.
       With the former CMFB it lay 16 to 53 mV below vcm and ``settle_us``
       read the 8 µs stop time at tt and slow.
     - Did not hold on the extracted op-amps. ``loop_settle_us`` is met at
       tt, slow and fast. The section's own bench with the real bias and an
       overload stays on the section's pending row.
   * - 2\. Equal 10 µm switches break the 1% tap row.
     - ``signoff sim studies/second_review/second_review.toml bank_taps
       --schematic --corner C`` at tt, slow, fast and slow_cold: an rppd
       string with one switch per tap.
     - Holds. The worst tap error is 1.78%, 2.74% and 1.33% at tt, slow
       and fast with equal switches. It is 0.16%, 0.28% and 0.10% with
       switch widths inverse to the unit count.
     - The bank scales each switch with its tap's unit count, 15.48 µm at
       code 0 down to 10 µm at code 7. Its rppd unit array meets the 1%
       row at 0.06%, 0.21% and 0.03% at tt, slow and fast after extraction
       (``signoff run signoff/primitives.toml``, row rppd_taps).
   * - 3\. A resistive load on the vcm divider multiplies the CMFB offset.
     - The same study, with a 20 µA rppd divider and the two 3.2 kΩ loads.
     - Holds. vcm moves 7.50 mV per mV of offset at tt and 8.17 at
       slow_cold. At slow_cold, 15 mV of offset takes vcm to 0.425 V.
     - The bias document states the rule (vcm drives gates only, bench
       loads return to their own source), and the bias bench loads vcm with
       a capacitor alone. The section's benches come later.

Review of the layout step
-------------------------

The plan for the section's layout was read against the specification and the
project as built, without simulation. It left five findings. The table gives
each with the run or test that now covers it, or the work that will.

.. list-table::
   :header-rows: 1
   :widths: 16 9 27 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1\. The design is centred on the old Q reading
     - Serious
     - The leads and the filter module's loading were fitted to the gain
       where the phase has moved 90°, which on the section reads 1 to 8%
       above the Q of the dominant pole pair. The q row now reads the pole
       pair, and the lower limit is the near one.
     - ``ac.q`` is the pole Q, from a fit of each code's complex response
       (the post script ``python3 -m wintab.measure.polefit`` of the ac
       bench). The filter module reports the pole Q of its own model, its
       loading and summing capacitances were refitted to the schematic's
       pole Q at tt, and ``wintab.design.filter.centred_leads`` sets the
       leads for equal margins to both limits over the corners and
       crossings. The leads are now 1.90 and 3.41 µm.
     - Now on the schematic. ``tests/test_polefit.py`` holds the fit on
       known second- and third-order responses and against a magnitude fit
       on the section at slow, code 0. ``tests/test_filter.py`` holds the
       generator's leads to the centring. Over tt, slow, fast and the four
       crossings the pole Q spans 1.210 to 1.390, which leaves 0.040 to
       each limit (the section's document, section Results on the
       schematic). On the extracted section the pole Q reads 1.116 to
       1.222 at tt, slow and fast, under the lower limit at tt and fast,
       because of the resistance of the section's signal wiring (the
       section's document, section Extraction's shift). The leads are
       centred again on the extracted section by the next work item.
   * - 2\. A Metal4 plane under the arrays lengthens the lead
     - Serious
     - The kit gives 67.2 aF/µm² from Metal5 to Metal4, about 5 fF on each
       bottom plate (5.4% of a unit). The bottom plates sit on the lead
       resistors, so the lead's time constant grows by as much and Q falls
       by about 1.5%. The arrays with their dummies also need about
       12,500 µm², not 10,000.
     - The extracted plate capacitance enters the lead's sizing, or the lead
       moves between the summing node and the top plate. C1 and C2 get
       12,500 µm² in the budget.
     - Not yet. The dense capacitor arrays are drawn in the next layout
       step, which reports each array's plate capacitance to ground and
       sizes the lead with it or moves it.
   * - 3\. The op-amp stability rows use leads the section does not have
     - Serious
     - ``benches/oa1_loop.sp`` and ``benches/loop_recovery.sp`` put 0.74 and
       1.44 µm leads in series with C1 and C2, while the section used 1.96
       and 3.51 µm. A longer lead adds phase lag to the feedback factor near
       the crossover.
     - The loop benches take the lead lengths from the section's generator.
     - Now, and missed. ``benches/branches.inc``, written by
       ``python -m wintab.blocks.biquad`` (``make branches``), holds C1 and C2
       as the section's capacitor array cells behind the section's leads,
       and the loop decks include it. ``tests/test_biquad.py`` fails while
       the committed file differs from what the generator writes. The loop
       benches also carry the section's bank cells on the summing nodes and
       step the two end codes, because a probe inside the section read code
       7 as the worst margin. The differential margins stay short of 55° at
       fast and at the crossings after the repair of the review of the
       op-amp repair (finding 3 there), and the rows stay on the pending
       list with their figures. The section's own loop probes come with the
       extracted section.
   * - 4\. A second-order Verilog-A model misses the phase limit
     - Serious, for the hand-over step
     - The factors outside the pole pair lag about 14° at slow near f0, past
       the model comparison's 10°.
     - The model carries the zero and the further poles from the same fit
       as the q row, with the tolerances unchanged.
     - Not yet. The Verilog-A view and the model comparison are open items
       of the pending list. The fit that will feed the model exists: on the
       section it needs two zeros and four poles to leave less than 0.1%
       rms.
   * - 5\. CI does not fit 60 minutes on two cores once the section is
       extracted
     - Serious
     - The schematic sign-off takes 115 processor minutes against 120
       available in an hour on two cores, before the section is extracted.
     - A table of every check's and bench's time on two cores in the
       section's document, operating points started near the solution,
       fewer bank devices, and the 100 µs ramps and the crossings in
       ``make crossings`` outside CI. No sample count, corner or row is
       cut.
     - Not yet. The extracted section has 6,613 circuit equations, and its
       ac deck takes about 58 s a sample at slow against 3.9 s on the
       schematic, so the tuning row's 80 samples alone now need about 77
       processor minutes (the section's document, section Simulation
       size). The time table and the shorter benches come with the
       extracted section's rows.

Review of the op-amp repair, the primitives and the yield study
---------------------------------------------------------------

The plan and the next work items (the op-amps' phase-margin repair, the pair
and the ring as primitives with the geometry checker, ``make yield`` and the
crossings, and the extracted section) were read against the specification
and the project as built, without simulation. It left five findings. The
table gives each with the run or test that now covers it, or the work that
will.

.. list-table::
   :header-rows: 1
   :widths: 16 9 27 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1\. A swap of two units of each side can leave both centroids in place
     - Serious, acceptance line
     - In the input pair (ABBA over BAAB), 6 of the 36 swaps of two A units
       with two B units keep both centroids equal, among them turning one
       row from ABBA into BAAB. In the one-row CMFB pair every such swap
       does. A correct checker then passes the patch.
     - The pair_swap patch swaps one unit of one side with one unit of the
       other, which always moves the two centroids apart by half the
       distance between the swapped units. The checker takes each side's
       centroid from each gate's shape, before parallel devices are merged.
     - Not yet. The pair as a primitive, the geometry checker and the
       pair_swap fault are the work of the primitives issue, and stay on
       the pending list (``wintab:cell:cc_pair``, ``wintab:check:geometry``,
       ``wintab:fault:pair_swap``).
   * - 2\. A ring with a tap bar across it has two holes
     - Serious
     - The decoder's ptap bar under its NMOS row joins the ring at both
       ends, so the ring's tap region is one polygon with two holes. A rule
       of exactly one hole fails the cell as drawn, and a rule of at least
       one hole misses a gap in the ring's top side.
     - The checker judges enclosure: every PMOS must lie inside a closed
       ntap loop and every device inside a closed ptap loop. Its tests hold
       a ring with a crossbar and a gap.
     - Not yet. The guard ring as a primitive and the ring_gap fault come
       with the geometry checker (``wintab:cell:guard_ring``,
       ``wintab:fault:ring_gap``).
   * - 3\. The op-amp repair does not fit OA1's area row unless the floor
       plan changes
     - Serious
     - Two steps of 75 µA a side in OA1's output stage and an 800 Ω nulling
       resistor were estimated to close fast and fast_mos_slow_rc, but the
       twelve more source units take OA1 from 4,401 to about 6,460 µm²
       against its 4,500 µm² row. The repair also lowers the pole Q, and
       the centring by slope needs both lead tables measured with the same
       op-amps.
     - The loop benches now carry the section's banks and step the two end
       codes, which showed GBW at code 0 and the margin at code 7 as the
       worst cases. Three recorded attempts (the op-amp document, section
       Phase margin) mended what fits the area and supply rows: OA1's pair
       at gm/ID 20 and 175 µA a side with a 150 µA CMFB and RZ 800 Ω, the
       nulling resistors moved to the first-stage side, OA2's CC at 525 fF.
       A floor plan with the pair over its loads was drawn and dropped. Both
       lead tables were measured again with the mended op-amps, and each
       table keeps the digest of the netlist it was measured on.
     - Now, and missed. ``oa1_pm`` and ``oa2_pm`` stay on the pending list
       with their figures and name their three attempts as out of reach;
       ``oa1_gbw`` and ``oa2_gbw`` are met at code 0. ``tests/test_filter.py``
       fails when either pole-Q table or the op-amp table belongs to other
       cells or leads than the generator's.
   * - 4\. A 200-sample miss has no pass mark and no place on the pending list
     - Serious
     - A section with a true yield of 93% meets 38 of 40 with probability
       0.46 but 190 of 200 with probability 0.17, so comparing the two
       counts decides nothing, and a study dropped from the pending list
       once it has run loses a miss that the locked list has no row for.
     - The mark for 200 samples is the row's own fraction, 190 of 200 at
       each corner, and ``wintab:study:yield`` stays listed with its counts
       until both corners meet it. The section's operating points converge
       without stepping before the section is extracted.
     - Partly. Every section bench now converges by Newton's method alone
       at every corner, crossing and sample on the schematic (the section's
       document, section Simulation size and time), which cut the tuning
       row's 80 samples from 61 to 8 processor minutes. ``make yield``
       itself is the work of the yield issue and stays listed.
   * - 5\. A drop of f-3dB after extraction is not mended by any work item
     - Serious
     - A 5% drop takes slow code 0 from 40.51 to 38.48 MHz, and a +50 mV
       output common-mode shift, which the loop_out_cm row allows, takes it
       to 37.97 MHz, outside the window, while 40 samples at nominal common
       mode may still pass.
     - Once extracted, the filter model's summing-node capacitance is
       refitted to the extracted section at both ends of the span, the
       bank's unit width is centred again, and both end margins are held at
       2% or more at the worst corner at 1.08 V.
     - Not yet. It needs the extracted section and is the work of the issue
       that holds every row on it (the pending rows of the section).
