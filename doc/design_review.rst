Design review
=============

The plan of the receiver was reviewed before any circuit existed, by working
concrete cases through it at the worst corner. The table keeps each finding
with its failing case, its severity, the fix that the design carries, and the
test or run that covers it today. A run named here is one of the benches under
``benches/`` or a design deck under ``benches/design/``, on the schematic
netlists. The plan's findings were closed before the core was drawn, so this
first table holds no figure of the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Jitter pools rising and falling edges against one clock, so pulse-width
       distortion counts inside the 150 ps and had no budget.
     - blocker
     - Budget of 30 ps for pulse-width distortion inside the 150 ps.
     - ``link`` prints ``pwd_ps`` and ``jitter_pp_ps`` at every run. The unit
       tests of ``tools/rxmeasure.py`` give a known 60 ps rise and fall
       offset in both orders. The first design showed 82 to 84 ps at ss_cold.
       The sign-off run of the present design gives 7 to 64 ps, inside the
       specification's 150 ps but over the 30 ps budget at 8 of the 12
       points (worst 64 ps at ff_cold and 0.85 V). The jitter row is met
       everywhere (51 to 121 ps), so the excess is carried by the other
       shares of the jitter budget.
   * - R2
     - The self-biased second stage has about 0.4 V of headroom at ss_cold,
       so its delay follows the supply ripple.
     - blocker
     - lvt devices in rx_stage2, a hard drive from the preamplifier, and
       the filtered local rail rx_rail (about 100 Ω and 250 pF) feeding
       rx_stage2 and the NAND gate of rx_outbuf.
     - ``benches/design/stage2_supply.sp`` at ss_cold: rx_stage2 0.28 to
       0.65 ps/mV and rx_outbuf 0.26 to 0.31 ps/mV at DC, over budget
       except rx_stage2 at 1.45 V.
       ``benches/design/rail_ripple.sp``: the rail passes 21 of 99.5 mV
       of ripple. ``link`` at ss_cold went from 189 to 392 ps of jitter
       without the rail to 102 to 113 ps in the present design. Every
       attempt is in the note on supply ripple jitter at ss_cold.
   * - R3
     - With no overlap of the two pairs at ss_cold, the handover has a weak
       band that a coarse common-mode grid steps over.
     - major
     - Tail Vdsat kept low, p-pair well on its source, handover computed at
       the 1.57 V trough, ``cmsweep`` in 50 mV steps.
     - ``benches/design/preamp_sweep.sp`` (ss_cold, 1.57 V, 10 mV steps):
       both tails conduct from 0.58 to 1.15 V and the gain is 4.96 to 13.4.
       The least gain is 4.13 at ss_hot, so the budget of 4 holds at all
       four corners. ``cmsweep`` spread 57 to 68 ps over the four corners.
       The current switch is not built. cmsweep at 1.57 V has not been
       run.
   * - R4
     - A bench figure could pass a failing part: NaN, an empty point, a stuck
       output, a signed pulse-width difference.
     - major
     - Every input crossing maps to exactly one output edge or no delay
       figure is printed. Bad or missing data void the run. pwd is absolute.
     - Unit tests in ``tests/test_rxmeasure.py``. The planted p-tail fault
       gives 95 bit errors in ``link`` at tt and 0.25 V. The same fault has
       not been run through ``cmsweep`` or ``startup``. The tests of the
       startup measurement in ``tests/test_startup.py`` give a stuck, an
       inverted and a late output, a glitch and too few good edges, and
       each of them withholds ``wake_ns``.
   * - R5
     - A fixed source amplitude gives 181 to 221 mV at the pins over the
       termination corners.
     - major
     - The amplitude is set from an operating point of the same run, and
       ``vid_pin_mv`` fails beyond 2%.
     - ``link`` and ``cmsweep`` print ``vid_pin_mv`` at every run and point.
   * - R6
     - A clock phase found after the transient cannot clock the flip-flop.
     - major
     - A 32-bit preamble measures the mean delay and places the clock before
       the measured period.
     - ``link`` at every corner and common mode, with no bit error.
   * - R7
     - The CPU table did not add up, and CI overran 30 minutes.
     - major
     - 16-bit cmsweep patterns with 10 ns settling, measured CPU times.
     - CPU times of each bench at tt and ss_cold are in the README: link
       46 to 47 s, cmsweep 103 to 105 s and offset 3.1 to 3.4 s a sample,
       each inside the plan's table after the offset sweep was narrowed in
       four steps. The whole of ``make test`` took 9 to 10 minutes on 8 cores in
       the CI runs of this release.
   * - R8
     - The bias wake misses its budget at slow corners.
     - minor
     - Wake budget of 500 ns, EN low isolates the filtered node, and a wake
       pulse that bypasses the filter after EN rises.
     - ``benches/design/bias_wake.sp``: 1 % settling within 148 ns at every
       corner. ``startup`` gives a ``wake_ns`` of 245 to 355 ns at the four
       corners and three link common modes, now that OUT is held low for
       the whole wake pulse.

Second review
-------------

A later reading of the plan found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - #
     - Case
     - Status
     - Covering test or run
   * - H1
     - At ss_cold the p-pair edge follows VDD, so the ripple moves the
       handover and can turn a gain change into jitter between 0.60 and
       0.85 V.
     - Fixed.
     - The row ``jitter_handover`` of the project's configuration runs
       ``link`` with ripple at ss_cold at 0.60 to 0.80 V in 50 mV steps and
       at 0.95, 1.05 and 1.15 V, held to 150 ps. The present design gives
       100 to 125 ps there. An earlier design reached 156 ps at 0.60 V, of
       which 109 ps remained with no ripple, so intersymbol interference and
       pulse-width distortion were the larger part.
   * - H2
     - Enabling the receiver after a power-up with EN low starts the filtered
       bias node from 0 V, which the startup bench did not cover.
     - Fixed in rx_bias by the wake pulse.
     - ``benches/design/bias_wake.sp``: 1688 ns before the fix and 138 ns
       after it at ss_cold. The third case of ``startup`` ramps the supply
       with EN low and raises EN 1 µs later: 245 to 355 ns from EN to the
       first of the good edges at the four corners.
   * - H3
     - The fine cmsweep steps stopped at 0.95 V, below the p-pair edge at tt
       and ff_cold.
     - Fixed.
     - ``cmsweep`` steps by 50 mV from 0.55 V up to 1.45 V (21 points).
       The p-tail current falls to half at 0.99 V (ss_cold, 1.57 V), 1.28 V
       (ss_hot) and 1.41 V (tt), and stays above half at ff_cold, by
       ``benches/design/preamp_sweep.sp`` at each corner (``make design-runs``).

Review of the first cut
-----------------------

A review of the first cut read its netlists and benches and simulated single
cases on the schematic. The table keeps each case with its fix and the run
that covers it now. "Extracted" means the benches of the models configuration
with the drawn rx_preamp and rx_stage2 in place of their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - The CMFB loop of rx_preamp, broken at the fold-sink gates, had 23 to
       32° at ff_cold and 39 to 64° at ss_cold 1.57 V, and a common-mode
       step rang at 1.59 GHz. The self-bias loop of rx_stage2 read 34 to
       46° in the macro at ff_cold.
     - blocker
     - Fold current from 400 to 800 µA, so that the bottom cascodes hold the
       fold node's pole well above the unity gain, and 34 fF of feed-forward
       across each load. Splitting the sinks between CMS and VBN, longer
       sinks and source degeneration were measured and did not help. A
       capacitor on CMS was measured too and is not used, because a slower
       common-mode loop lets the output common mode follow the data. The
       self-bias loop needed no change once the common mode stopped ringing.
     - The ``stability`` bench at every corner and link common mode: 47.6 to
       62.8° for the CMFB and 64.0 to 75.1° for the self-bias, extracted. The
       step responses of ``benches/design/loop_steps.sp`` are in the design
       runs. Failure note: Loop phase margin below 45 degrees.
   * - V2
     - At vcm 0.25 V the fold sinks ran in triode, with Vds 0.111 V against
       a Vdsat of 0.132 V at ss_cold 1.57 V and 0.150 against 0.232 V at
       ss_hot, because VCN came from a standard-threshold diode.
     - major
     - VCN from a replica of the bottom cascode at its current density,
       lifted by 0.3 V on a poly resistor; VCP from a replica of the top
       cascode in the same way.
     - ``benches/design/fold_margin.sp`` (schematic, vid = 0): the sinks
       keep 164 to 208 mV above Vdsat at ss_hot 1.57 V and 203 to 235 mV at
       ss_cold 1.57 V. The top cascodes are 55 to 94 mV into triode at
       ss_hot 1.57 V, which is left as it is (see the failure note on
       cascode headroom).
   * - V3
     - RL1 and RL2 were res_high_po 1 µm wide, a width that the kit's Magic
       generator does not draw, so LVS could not match.
     - blocks LVS
     - Loads at 1.41 µm by 9.5 µm (2.4 kΩ). The feed-forward capacitors are
       MIM squares of 4 µm that the generator draws.
     - ``signoff run signoff/lvds_rx_core.toml``: LVS matches both cells.
   * - V4
     - With EN low, MS1 opened the reference branch and 20 µA drove IBIAS
       to 2.51 V at ff_cold, 0.53 V above VDD.
     - major
     - A diode-connected unit MD1 and a switch MS7 take IBIAS to VSS while
       EN is low. A second case found with EN high (the pin 73 mV above VDD
       at ss_cold) is only partly mended by an lvt reference cascode and is
       listed.
     - The rows ``ibias_disabled_margin`` (at least 500 mV below VDD) and
       ``idd_disabled`` of the ``startup`` bench at every corner.
   * - V5
     - At ss_cold and a static vid of +100 mV rx_stage2 starved to a few nA,
       and the first edge after 200 ns of idle input came 53 ps late.
     - minor
     - None in the circuit: with a static input both devices of each half
       of the self-biased stage are off, so a bleeder cannot hold its
       current (a trial with 0.42 µm bleeders raised it from 4.3 to 6.5 µA).
       The first edge stays inside the delay limit.
     - The fourth case of ``startup`` and the row ``first_edge_delay``
       (at most 1200 ps) at every corner.
   * - V6
     - Rendered, each leaf schematic was a grid of unconnected devices with a
       net label on every pin, typed out from a device table by a script. The
       folded cascode, the mirrors and the CMFB loop could not be seen.
     - major
     - Every leaf cell redrawn by hand as a wired xschem schematic, with
       rails at the top and bottom, pairs and mirrors mirrored about the
       centre, pins at the edges, 3-terminal symbols where the bulk is a
       rail and the reason for each size beside the device. The generator is
       gone, and both planted circuit faults are cut against the drawn
       rx_preamp.
     - Each redrawn cell netlisted to the same devices, models, parameters,
       terminal nets and port order as the generated one (a comparison of
       ``make netlists`` before and after, run once for all six cells: the
       netlists came out equal, and byte for byte equal for rx_preamp,
       rx_stage2 and rx_outbuf). LVS of the core still matches.
       ``make svg`` renders every cell, and ``make schematic-images`` makes
       the pictures of rx_preamp and rx_stage2 in the datasheet.
   * - V7
     - The design decks loaded the kit through copies of its model lists
       with the install path written out, while the Makefile honours
       ``PDK_ROOT``, and four near-copies of one sweep differed only in
       corner and supply.
     - minor
     - Every design deck takes its corner from ``benches/design/kit_corners.lib``,
       whose paths go through ``$PDK_ROOT``, by ``-D corner=NAME``. One
       deck, ``preamp_sweep.sp``, replaces the four sweeps. ``make
       design-runs`` runs every deck at its corners and fails on any
       error in a log.
     - ``make -j2 design-runs`` at commit b3dad3e: every preamplifier, fold
       and loop figure came out equal to the old decks' on the same
       netlists (design runs document).
   * - V8
     - One of ten mismatch samples at ss_cold and vcm 0.35 V reached
       152.3 ps of jitter, with 92 ps of pulse-width distortion.
     - major
     - Open. The input offset turns into pulse-width distortion through the
       slow pin edges at 5 to 10 ps/mV. A DC sensitivity run puts most of
       the offset on the fold sinks and sources, not on the thresholds of
       rx_stage2 or of the gate. Three attempts are in the failure note.
     - The row ``jitter_mismatch`` (ten samples, ss_cold, 0.35 V, at most
       150 ps), listed in ``signoff/pending``. Failure note: Jitter under
       mismatch.
   * - V9
     - OUT went high 0.1 to 29 ns after EN rose and was wrong for 7 to 9
       bits while the bias settled.
     - minor
     - READY from rx_bias, high only once the wake pulse has ended, gates
       the NAND of rx_outbuf in place of EN.
     - ``startup``: OUT is correct data or a steady low in every case, and
       ``wake_ns`` is 245 to 365 ns.

Review of the extracted core
----------------------------

The extracted netlists of rx_preamp and rx_stage2, as the sign-off tool writes
them for the benches (capacitance only), were read against their schematics.
The capacitances below are the sums of the extracted capacitors on each net
of one cell, taken from the netlist of the model bench at tt (commit
418ef74). The offsets come from that bench's DC sweeps at tt, without
mismatch, on the extracted core and on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - Finding
     - Severity
     - Fix
     - Covering test or run
   * - X1
     - Device sizes. Every drawn finger is one device of the kit's width and
       length, and the fingers of each device add up to its schematic W and
       nf (for the finger counts of rx_stage2, see X5).
     - none
     - None needed.
     - LVS of ``signoff run signoff/lvds_rx_core.toml``: 19 devices of
       rx_preamp (18 before the current switch) and 8 of rx_stage2 match,
       with their sizes.
   * - X2
     - PP and PN carry 21.3 and 21.2 fF inside rx_preamp, and the inputs of
       rx_stage2 add 9.2 fF to PP and 8.3 fF to PN, so with the 8 fF wire
       estimate of each net PP is 0.9 fF (2.4 %) heavier than PN. FP1 and
       FP2 carry 85.6 and 85.3 fF, FN1 and FN2 74.7 and 73.2 fF, INP and
       INN 59.2 and 57.2 fF.
     - minor
     - None. The 0.9 fF on PP is worth well under 1 ps of skew at the
       preamplifier's output slope, against 43 to 59 ps of pulse-width
       distortion.
     - ``link`` pulse-width distortion on the extracted core at every
       corner.
   * - X3
     - The tail node PT of the p-pair carries 241 fF, most of it the
       junction of the pair's own n-well, which sits on PT to remove the
       body effect. The bias nets carry 133 fF (VBP, the gates of MTP and
       the folding sources), 27 fF (VBN), 12 fF (VCP) and 6 fF (VCN).
     - minor
     - None. The well capacitance is the price of the well on its source,
       and the bias nets sit behind the 1.3 pF filter of rx_bias.
     - ``stability`` (self-bias and CMFB margins) and ``link`` with ripple
       on the extracted core.
   * - X4
     - With no mismatch the receiver has an input offset of −2.2 to
       −3.1 mV at 0.25, 0.85 and 1.45 V (extracted), against −1.8 to
       −2.7 mV on the schematic. The layout adds about 0.4 mV. The rest is
       the threshold of the single-ended rx_stage2 against the output common
       mode of the preamplifier, divided by the preamplifier's gain.
     - minor
     - None. It is inside the specification's offset and shows as part of
       the pulse-width distortion. The model carries it in its table.
     - The ``model`` bench prints it into the model's table at every
       corner.
   * - X5
     - X1 holds for the widths but not for the finger counts of rx_stage2.
       Its layout table draws MNA and MNB in 2 fingers, MPA and MPB in 6 and
       MNT and MNE in 4, where the schematic gave 1, 3 and 3. LVS merges
       parallel fingers and compares the total width, so it passed. Only the
       schematic's diffusion areas, and so its pre-layout capacitance, were
       off.
     - minor
     - The schematic now gives the drawn finger counts. The schematic column
       of the README comes from a run before this change and was not run
       again.
     - LVS of ``signoff run signoff/lvds_rx_core.toml`` after the change: 7
       devices of rx_stage2 match.

Review of the jitter margin
---------------------------

A review of the extracted core of commit aa30ff5 timed every edge of
``link`` at ss_hot and 1.45 V at the pins (10.8 ps peak to peak), at the
PP − PN crossing (114.8 ps), at S2 (148.9 ps) and at OUT (147.7 ps, 111.6 ps
with the ripple off and 102.1 ps on the schematic). The jitter is made in the
preamplifier's output and in rx_stage2. Findings E1 to E5 come from that
review, and J1 to J5 from a check of the plan's budgets for the fix against
each other, by hand and with operating points of single devices. The targets
of this work hold the receiver 30 ps inside the jitter limit on the extracted
core.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - Finding
     - Severity
     - Fix
     - Covering test or run
   * - E1
     - PP and PN remember several bits. At ss_hot and 1.45 V without
       ripple the pins to PP − PN delay is 448 ps after a one-bit run and
       507 to 514 ps after four to seven equal bits, because PP and PN
       settle with about 580 ps (2.4 kΩ and about 240 fF) and a slower tail.
     - blocker
     - Open. A preamplifier redesign (current switch, 64 µm n-pair,
       340 µA fold, slow common-mode amplifier on the sinks, fixed output
       common mode) cut the run-length shift to 16.8 and 20.0 ps on the
       schematic and 26.8 and 32.5 ps extracted, against 10 ps, and brought
       the 12 link points under 117.2 ps with the refitted rx_stage2. It
       missed the handover at 120 ps (129.6 ps) and the model_delay row at
       ss_cold (335 ps against 60 ps), so the present preamplifier stays in
       this release (failure note: Redesigned preamplifier with the refitted
       second stage, whose patch reproduces it). rx_stage2 was narrowed so
       that its gates load PP and PN less.
     - Item ``preamp_run_length`` in ``signoff/pending``.
       ``benches/design/run_length.py`` times the PP − PN crossing after runs
       of one to seven bits at ss_hot and 1.45 V without ripple: the present
       preamplifier's crossing moves by 45.2 ps (rises) and 53.0 ps (falls)
       on its merged extraction and by 30.6 and 35.7 ps on the schematic
       (48.8 and 56.0 ps, 33.8 and 38.1 ps before the current switch).
       ``link`` at that point with PP, PN and S2 probed by
       ``benches/design/stage2_link.py``: 97 ps of spread at the PP − PN
       crossing and 143.7 ps at OUT (extracted, commit 71ff538).
   * - E2
     - The cascodes sit in triode and the bias lines carry the data. MPC1
       at Vsd 0.25 V with Vsg 1.00 V, MNC2 at Vds 0.15 V with Vgs 0.85 V,
       VCP 43 mV and VCN 29 mV peak to peak with the data and VCP 103 mV
       with the ripple.
     - major
     - Open. The redesign's replicas and decoupled VCP and VCN kept every
       cascode and fold device 50 mV beyond Vdsat at ss_cold but were up to
       65 mV short at ss_hot, and the redesign is not in this release.
     - Item ``preamp_cascode_window`` in ``signoff/pending``.
       ``benches/design/cascode_window.py`` takes the operating point of
       every device of rx_preamp at vid ±200 mV and 16 common modes at
       1.57 V: the present top cascodes sit up to 437 mV (ss_hot) and
       303 mV (ss_cold) inside triode, the bottom cascodes up to 146 and
       21 mV (schematic).
   * - E3
     - The folding current costs the power and sets the offset. 1.6 of the
       2.0 mA flow in MPS1 and MPS2, and the fold devices give about 93% of
       the offset variance.
     - major
     - Open in this release. The redesign drew 2.15 to 2.26 mW at tt, gave
       1.94 mV of offset sigma in six samples at ss_cold and 1.45 V, and its
       common-mode loop kept 68.8° or more at vid 0 and 65.7° or more at
       ±200 mV on the extracted core, but it missed the handover target and
       the model_delay row.
     - Rows ``power_margin``, ``offset_margin`` and ``stability_margin``,
       pending.
   * - E4
     - rx_stage2's edge skew follows the common mode (257 against 214 ps at
       ss_hot and 1.45 V, 279 against 212 ps at ss_cold and 1.15 V), and it
       alone needs the 25,000 µm² rail.
     - major
     - Sizing alone moved the balance point but left 80 to 130 ps of skew
       over 100 mV of common mode. RFB, a 70 kΩ ``res_high_po`` from S2 to
       the self-bias node VB, keeps VB from running to a rail within a bit,
       so the skew moves 0.4 to 0.6 ps/mV instead of 1.2 to 1.4. The halves
       were then fitted to the output common mode of the present
       preamplifier (MPA and MPB 12 µm, MNT 20 µm, MPT 60 µm), and the stage
       stays self-biased. rx_rail is now 508 Ω and 48 pF, 4,841 µm² of
       devices, with the same 25 ns and 0.163 of the 50 MHz ripple on VDDL
       (failure note: Second-stage edge skew and the rail it needed).
     - Row ``rail_area``. ``link`` at the 12 locked points, extracted: at
       most 143.7 ps (ss_hot, 1.45 V) against 151.7 ps with the old sizes,
       and 88 to 113 ps through the handover. Row ``stage2_skew`` of the core
       configuration reads 4 to 58 ps, pending, because the stage's rise is
       set to trail its fall by about the skew of rx_outbuf. ``make crossings``
       finds the self-bias loop without negative feedback at vid 0 at four
       crossing points (item ``crossing_selfbias_loop``).
   * - E5
     - Magic writes every finger as a transistor of its own (319 for the
       18 devices of rx_preamp), so the extracted core simulated five times
       slower than its schematic and CI took 71 to 98 minutes.
     - major
     - ``make merged`` extracts rx_preamp and rx_stage2 flat in Magic with
       capacitance only (``layout/extract.tcl``), and ``tools/merge_fingers.py``
       merges the parallel fingers of each device into one device of summed
       width with its ``nf``, never with ``M=``, so that every device keeps a
       mismatch draw of its own. Both configurations name that netlist with
       ``extracted``. rx_preamp goes from 319 fingers to 26 devices and
       rx_stage2 from 32 to 9, and the merged netlist keeps all of Magic's
       capacitance (896.9 fF in rx_preamp).
     - ``tests/test_merge_fingers.py``. On the core of commit aa30ff5,
       ``link`` at ss_hot and 1.45 V gave 915.2 ps of delay, 13.4 ps of
       pulse-width distortion, 147.3 ps of jitter and 2.79 mW in 56 CPU-s
       on the merged netlist, against 917.6 ps, 13.9 ps and 147.7 ps in
       about 300 CPU-s on the per-finger netlist, and two ``offset``
       samples at ss_cold and 0.85 V took 10.8 CPU-s. On the core of this
       release (refitted rx_stage2, commit 0871f74), the same point gave
       923.8 ps, 6.1 ps, 143.7 ps and 2.76 mW in 64 s on the merged netlist
       and 925.6 ps, 5.5 ps, 143.6 ps and 2.74 mW in 246 s on the per-finger
       netlist that signoff extracts itself (``signoff sim`` of a copy of the
       models configuration without its ``extracted`` keys, outside CI, both
       runs beside other simulations).
   * - J1
     - Settling within 0.2 UI, a gain of 4 and 2.5 mW cannot all hold: it
       would need about 1.4 mA in the pairs alone.
     - blocker
     - The settling is budgeted from the run-length shift instead, with
       τ ≤ 350 ps at ss_hot.
     - Item ``preamp_run_length`` (E1).
   * - J2
     - A 400 µA fold alone leaves the offset above 3.5 mV, because the fold
       sources' gm falls only 23 to 39% with half the current.
     - major
     - The redesign widened the n-pair to 64 µm and the sinks to 2.1 times
       their gate area and reached 1.94 mV in six samples. Its fold sources
       kept their area at half the current density, because twice the area
       cost 5 to 10 ps of crossing spread.
     - Row ``offset_margin``, 30 samples at every corner and link common
       mode, pending on the present preamplifier.
   * - J3
     - The cascode window cannot carry the swing through the handover: the
       outputs swing 1.36 to 1.5 V against a window of about 0.72 V at
       ss_hot.
     - major
     - The redesign holds I_n + I_p near 300 µA with a current switch that
       steers the p-tail current into the n tail.
     - Item ``preamp_cascode_window`` (E2).
   * - J4
     - No recorded design gave 55° of common-mode loop margin at a 400 µA
       fold.
     - major
     - The redesign, with a slow common-mode amplifier on the fold sinks and
       small fast sinks on PP and PN, gave 64.2 to 72.1° at ff_cold and
       ±200 mV on the schematic at a 340 µA fold, and 68.8° or more at every
       point extracted, but it is not in this release. The present
       preamplifier reads 51.2° at ff_cold and vid 0 (47.5° before rx_stage2
       was refitted), and 56.6° or more at ±200 mV.
     - Row ``stability_margin``, pending; row ``stability_differential``,
       met.
   * - J5
     - The mismatch target needs a nominal jitter of about 85 ps at ss_cold
       and 0.35 V, because each mV of offset adds about 7 ps of pulse-width
       distortion.
     - major
     - None yet. The nominal run reads 100.4 ps and the ten samples 89.9
       to 177.4 ps on the extracted core of this release, whose samples are
       drawn afresh.
     - Rows ``jitter_nominal_low_cm``, ``jitter_mismatch_margin`` and
       ``jitter_mismatch``, pending.
   * - J6
     - The ripple runs free against the data. Delayed 2.5 to 12.5 ns,
       it gave 151 to 160 ps at ss_hot and 1.45 V.
     - major
     - Current switch MSW takes the starved p tail.
     - Row ``jitter_ripple_phase``: at most 116.7 ps.
