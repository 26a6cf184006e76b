Design review
=============

The plan of the channel was read by reviewers who had only the specification and the plan, and who
worked concrete cases through it by hand. The table keeps each case they could show, the fix that
the design carries, and the run that covers it. A run named here is a ``signoff sim`` or ``signoff
run`` of ``signoff/mbagmc.toml`` unless it names a block configuration. Where the covering run still
fails, the row of ``signoff/pending`` that holds it is named.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 9 32 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A tail of k I gives k I / 2 per side, so 1/gm = 2 R_b / (k ln 8). Sized without the factor
       of 2, the tail is half, D drops to 3 and tt lands at code 0.
     - Tails sized for 42 µA and 26 µA per side at 27 C.
     - ``signoff sim benches/blocks/gm.toml gm_dc --corner tt`` prints each side's collector current
       and 1/gm. ``response`` at tt lands on code 3 (0.975 MHz).
   * - 2
     - serious
     - HD3 leaned on gin and gfb cancelling, which removes only 5 to 6 dB at 100 kHz. The
       channel gives about -49 dBc at slow_cold with D = 5.
     - gin and gfb at D = 6.5, gq and gfw at D = 4.
     - ``distortion`` (hd3, hd3_stretch) at every corner on the searched code: -55.97 dBc at
       slow_cold (code 0), the worst corner.
   * - 3
     - serious
     - The floating capacitors add no common-mode capacitance, so a node's CM capacitance moves
       40 to 165 times between codes 0 and 7.
     - A fixed grounded cap of 0.2 C_fix per side keeps the ratio at 6.6.
     - ``signoff sim benches/blocks/cap.toml cap_cm`` gives the ratio; ``stability`` judges every loop
       at codes 0 and 7 at every corner, 68.3° at worst (fast_hot, code 7). The planted fault
       ``no_loop_zero`` drops it to 42.7°.
   * - 4
     - serious
     - At ff, 85 C and 2.375 V the PTAT load drop leaves a 42 µA load in triode at the crest with
       vcm at 1.60 V.
     - vcm at 1.50 V, input common mode 1.50 V.
     - ``distortion`` and ``channel`` once at ``fast_hot --at vdd=2.375``, recorded in the README.
   * - 5
     - moderate
     - With the low-Q section first, the high-Q noise peak reaches the output: 44.5 µV
       integrated.
     - biquad_1 (high Q) first.
     - ``noise`` (noise_integrated, a stretch row) at every corner: 32.4 µV at tt.
   * - 6
     - moderate
     - Benches other than ``response`` ran at code 3, which misreads HD3 and noise at the
       process corners.
     - ``noise``, ``distortion`` and ``channel`` run the trim search first and use its code.
     - ``mbagmc/benches.py``, the same search for every trimmed bench.
   * - 7
     - moderate
     - A grounded trim unit adds half its capacitance differentially, so the step was half.
     - LSB of 0.16 C_fix per side.
     - ``signoff sim benches/blocks/cap.toml cap_code``; ``response`` (cutoff_trimmed) at every corner.
   * - 8
     - moderate
     - Start-up was planned on bias_core alone and VCE judged only in operation.
     - ``startup`` runs the whole channel at codes 0 and 7; ``channel`` measures VCE from the
       supply ramp on.
     - ``startup`` (startup, startup_vce) and ``channel`` (vce_max) at every corner.
   * - 9
     - moderate
     - No blocker level was set for the function row.
     - 200 mVpp differential blocker at 4 MHz in ``channel``.
     - ``channel`` (function_tt, function) at every corner.
   * - 10
     - moderate
     - A configuration of kind analog cannot include the channel's limits.
     - The extracted biquad is judged in ``mbagmc.toml``; ``biquad_1.toml`` gets its own limits.
     - Not built yet: ``biquad_1_layout`` and ``biquad_1_analog`` in ``signoff/pending``.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 9 32 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - serious
     - With the mixer output low, gin's tail pulls its emitters to 0 V while the loop holds the
       collectors at vcm, so VCE reaches vcm. On a fast ramp the loads can pull a node toward
       vdd before the error amplifiers have current.
     - A tail clamp in every gm_cell, gated from vclamp; every cmfb_amp holds its load gates at
       vdd until its tail current flows.
     - ``startup``: ramps of 100 ns, 10 µs and 1 ms with the input rising before and after the
       supply, the worst VCE of every npn13G2 in each run against the project row startup_vce.
       The first clamp, fed from vdd, left gin at 1.97 V once the input fell (the planted fault
       ``clamp_from_supply`` restores it). The clamps now draw the tail current from the cell's
       own collectors.
   * - 12
     - serious
     - A tanh whose limit is the tail current overstates HD3 by a factor of D (-42.6 against
       -58.9 dBc at D = 6.5 and 100 mV peak).
     - The model cell is a tanh pair behind its degeneration.
     - ``model``: the Verilog-A cell is a tanh pair behind its degeneration, with I_T and R_E
       from a gm_cell bench at the corner. Project rows ``model_hd3_*`` hold each cell's HD3
       within 1.5 dB of transistors.
   * - 13
     - serious
     - With a clamp on gin alone, gfb and gin of biquad_2 see VCE = vcm while n2 nodes rise
       late.
     - The clamp is in gm_cell, so all eight cells carry it.
     - ``startup`` at codes 0 and 7 at every corner. A ``channel`` run at tt found a case the
       plan missed: with the clamp fed from vdd, n1 of biquad_2 overshot to 1.9 V during a 10 µs
       ramp while gfb of biquad_2 was off, and gfb reached 1.53 V. Clamps fed from the collectors
       keep the node balanced, and ``channel`` gives 1.17 V at tt.
   * - 14
     - moderate
     - A mixer output falling to 0 V while the channel runs releases 42 µA a side from n1 at
       once.
     - Clamp level about 0.3 V on a gate that tracks the nmos threshold; the fall is simulated.
     - ``startup``: every run ends with the input falling from 1.50 V to 0 V in 10 ns.
   * - 15
     - moderate
     - A cell HD3 comparison at the amplitude of the fit cannot fail.
     - Every cell compared at 50 and 200 mV differential peak, and the model channel's HD3
       against ``distortion``.
     - ``model`` prints each cell's HD3 on transistors and in the model at 50 and 200 mV
       differential peak, which the fit does not use, and the rows ``model_hd3_*`` hold them.
       The model channel's HD3 beside ``distortion`` is not printed yet
       (``model_channel_hd3`` in ``signoff/pending``).
   * - 16
     - moderate
     - A tanh fitted to HD3 has a current limit √D times too high, so compression and blocker
       figures come out 4 dB optimistic.
     - i = (I_T / 2) tanh(v_x / 2VT) per side behind 2 R_E through an internal node.
     - The model cell has this form. Its compression is not compared with transistors yet
       (``model_compression`` in ``signoff/pending``).
   * - 17
     - serious
     - With biquad_1 drawn, its flat extraction comes first in the netlist and ngspice keeps the
       first definition. A Tian probe placed in the included schematic copy is ignored, a flat
       netlist has no cmfb_amp line to cut, and the npn probes name ``xgin.ep`` where the
       extraction has ``xgin_ep``.
     - Every cmfb_amp drives its ``vcmfb`` port through a 150 Ω rppd bar. ``stability`` finds
       the bar by its two nets, in the extraction and in a schematic copy of cmfb_amp for each
       instance, and puts the probe at its far end. The benches read device nets from the
       netlist that signoff gives and leave a drawn level out of the levels they include.
     - ``stability``, ``channel`` and ``startup`` on the extracted section at every corner;
       ``tests/test_cut.py`` places the probes on a small flat netlist.
   * - 18
     - serious
     - In a configuration of kind analog a row fails wherever its bench reaches a listed cell
       with no layout, so a ``section`` deck that reaches bias_core, trim_driver or a gm_cell
       load as listed cells fails whatever Q is.
     - ``signoff/biquad_1.toml`` lists biquad_1 alone, with its leaves' files in its schematic
       key for LVS. The deck takes the bias, the trim drive and the gm_cell load from their
       schematics by ``.include``.
     - ``signoff run signoff/biquad_1.toml``
   * - 19
     - moderate
     - A planted circuit fault that patches only a cell file leaves the drawn section clean, so
       ``clamp_from_supply`` rests on biquad_2 alone and ``no_loop_zero`` reaches only
       biquad_2's loops.
     - Each circuit fault patches the cell file and ``layout/biquad_1.py`` with the same slip,
       and every fault that touches the layout rebuilds it.
     - the faults check of ``signoff run signoff/mbagmc.toml`` with the section drawn
   * - 20
     - moderate
     - The area budget left out the dummy rings, and bars drawn straight would stretch the
       arrays into rows near 1 000 µm long, near 300 000 µm² in all.
     - Arrays near square, long bars folded to the width of their cell.
     - the figure ``biquad_1.area_um2`` of ``signoff run signoff/biquad_1.toml``

Model completion
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 9 32 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - moderate
     - The model cells were fitted to a gm_cell biased by an ideal PTAT current into a tail
       unit, so a fault in bias_core or in the vclamp reference could never move the model, and
       the model's I_T differed from the channel's.
     - ``benches/model/cells.sp`` biases both cells from bias_core, with vclamp and vcm from it,
       as in the channel.
     - ``model`` at every corner; the cutoff error moved from 0.31 % to at most 1.38 %.
   * - 22
     - moderate
     - The model's noise was a default of 13.8 nV/√Hz with a 1 kHz flicker corner, so the
       model channel could not stand in for transistors in a noise budget.
     - Each cell's white level and flicker corner are fitted to a ``.noise`` of the transistor
       cell at the corner. The channel's noise at 10 kHz and its 1 kHz over 100 kHz ratio are
       compared with the ``noise`` deck on transistors.
     - rows ``model_noise_10k`` and ``model_noise_ratio`` (±1 dB). With the voltage noise
       alone the ratio read 0.8 dB low. A fitted input current noise (base current flicker on
       the cells whose bases sit on integrating nodes) brought it to 0.3 dB.
   * - 23
     - moderate
     - A slip in the model's pair equation (tanh over VT in place of 2VT) moved the model
       cutoff by 9 % with nothing planted to show that the sign-off would see it.
     - The planted fault ``model_tanh_over_vt`` patches the Verilog-A source and rebuilds
       the model.
     - the faults check of ``signoff run signoff/mbagmc.toml`` (row ``model_cutoff``)
   * - 24
     - moderate
     - The vcas and vclamp drops were mostly rhigh fed from a current set by rppd, so they
       followed the rhigh/rppd sheet ratio. At ff, 85 C with the resistors at wcs the
       base-low follower reached 1.490 V against the 1.5 V limit, and at ss, -40 C with the
       resistors at bcs the crest VCE fell to 0.306 V and the clamped tail to 0.224 V.
     - Each drop is an rppd divider with a diode at its top, a PTAT term against R_b plus a
       share of a diode voltage, so no drop depends on the rhigh sheet.
     - ``buffer_start``, ``buffer_tone``, ``bias_dc`` and ``bias_start`` of
       ``benches/crossings/bias.toml`` at the sign-off corners and the two passive crossings;
       ``startup`` and ``channel`` of ``signoff run signoff/mbagmc.toml``
   * - 25
     - minor
     - biquad_1 was drawn at 307 552 µm², over the plan's ceiling of 300 000 µm², because each
       gm_cell kept its tail resistor in a stripe of its own under an empty region.
     - The tail resistor of the 8-unit cell moved beside its RS column, the load buses moved
       over the load fingers, and the routing channel narrowed, so the section measures
       669.6 × 432.2 µm (289 405 µm²).
     - the figure ``biquad_1.area_um2`` of ``signoff run signoff/biquad_1.toml``

Servo mode
----------

The plan of the two modes was read by one reviewer, who hunted faults between the parts, at mode
changes and against the budgets. Findings 26, 27 and the 1 MHz part of 29 concern the servo and the
trim. Findings 28, 30 and the twin injector of 29 concern the 2 MHz mode, which is not built yet,
and stand in ``signoff/pending`` under ``second_bandwidth``. Rows 31 to 33 were found while the
servo was built.

.. list-table::
   :header-rows: 1
   :widths: 4 9 32 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 26
     - serious
     - slow_cold trimmed to code 0, the end of the range, at 0.971 MHz on the drawn section, and
       its worst mismatch sample read 0.961 MHz, because the extraction lowered code 0 by 2.5 to
       2.9 %. Any capacitance added on an integrating node (the injector, later the twins) would
       have pushed it under 0.95 MHz.
     - Every ``cfix`` cut by 4 % with the injector in place and biquad_1 redrawn, so slow_cold's
       code 0 lands at 1.010 MHz and fast_hot's code 7 at 0.983 MHz.
     - ``response`` (``cutoff_trimmed`` and ``cutoff_trimmed_mismatch``) at every corner
   * - 27
     - serious
     - An injector whose tail current is left to n1's common-mode loop (about 44 µS a side at DC)
       would pull n1 of biquad_2 down by 0.17 to 0.34 V, under the headroom floor.
     - The injector carries two pmos sources matched to its tail, so only differential current
       reaches n1. Their noise is in the servo's noise row.
     - ``servo_dc`` (``servo_n1_shift``, at most 2.6 mV against 20) and ``servo_response``
       (``servo_noise_10k``) at every corner
   * - 29
     - serious
     - With a correction range of ±60 mV the range equals the row's input, while fast_hot's
       3 sigma of channel offset and 20 mV from the mixer make 62.8 mV; a slow corner at
       slow_cold leaves 1.3 mV after 2 ms of a 30 mV step.
     - g_s / G near 0.12 and ±0.67 V of integrator swing for a range of at least ±80 mV, and the
       settling row read 3 ms after the pin rises, five time constants at the slowest corner.
     - ``servo_dc`` (``servo_input_offset``) and ``servo_settling`` at every corner
   * - 31
     - serious
     - The first cut of the servo gave 50.9 nV/√Hz at 10 kHz at fast_hot with the servo on,
       against the 50 nV/√Hz row. The injector's complementary sources ran at 0.2 V of
       degeneration, and with the integrator and its followers they added about 25 nV/√Hz at the
       output besides R_i's own share.
     - The sources got a quiet bias line with 0.4 V on 4 µm bars, the level-shift followers
       went (the common-mode loop sets the injector gates), and the input pair, the injector
       pair and C_i (25 pF) grew, so the channel reads 45.4 nV/√Hz at fast_hot.
     - ``servo_response`` (``servo_noise_10k``) at every corner
   * - 32
     - serious
     - The first cut of the servo's common-mode loop compared the output common mode with the
       integrator's input nodes. Those follow the outputs through C_i above a few hertz, so C_i
       sat inside the loop, which crossed near 25 kHz with about 6° of margin in the channel.
     - The loop senses the senp/senn common mode through its own rhigh pair, and the error
       pair is long (1/8 µm), so it crosses near 100 kHz with 77° at tt.
     - ``servo_stability`` (``servo_loop_margin``) at codes 0 and 7 at every corner, swept from
       1 mHz because the loop's dominant pole lies near 1 Hz
   * - 33
     - serious
     - With the servo on from a 100 ns supply ramp at code 7, the integrator's output common
       mode followed the slowly rising channel output, so the injector pair stayed off for about
       15 µs while its complementary sources, on a bias of their own, fed n1 of biquad_2 about
       22 µA. n1 rose to 1.79 V and gfb of biquad_2 saw 1.505 V of VCE at slow_cold.
     - The sources' bias comes from a replica of one injector side whose gate sits on the
       injector gates' common mode, so they carry current only while the pair can. The worst
       case fell to 1.273 V.
     - ``servo_startup`` (``servo_vce``) at codes 0 and 7 at every corner
   * - 34
     - moderate
     - One slow_cold mismatch sample of ``servo_offset`` found no operating point with the servo
       on: Newton's method, gmin stepping and source stepping failed on the closed servo loop
       from a cold start, and the transient fall-back stopped before the 48 ms integrator had
       settled (9.3 mV of output offset when run again by hand on the schematic).
     - Each servo-on point is first solved as a plain op with ``noopiter`` (gmin stepping from
       the start, without the 100 plain Newton iterations that failed at every corner), which
       converges in that sample at 0.057 mV. Where a plain op still falls back to a transient
       one, the run is repeated with each servo-on point reached from the servo-off point by a
       DC sweep of the pin's source in 20 steps. Over the 30 slow_cold samples the plain op and
       the sweep agree within 3e-11 V. A run whose sweep falls back to a transient operating
       point fails.
     - ``servo_offset`` (``servo_offset_sigma``, 30 samples) and ``servo_dc`` at every corner

Second bandwidth
----------------

Both sections carry a switched twin at every transconductor, both common-mode amplifiers of each
section are ``cmfb_twin``, and the servo's injector has a twin of its own. biquad_1 is drawn with
its twins. The block testbenches of the new cells (``benches/blocks/twin.toml`` and
``benches/blocks/cmfb_twin.toml``) stay outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 9 32 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 26
     - serious
     - (2 MHz part) The off twins add capacitance on every integrating node, so slow_cold's code 0
       would fall from the 1.010 MHz of the 1 MHz re-size. With the twins of both sections in and
       biquad_1 redrawn, it fell to 1.0046 MHz and fast_hot's code 7 to 0.978 MHz.
     - Every ``cfix`` cut by another 0.6 %. slow_cold's code 0 lands at 1.008 MHz (0.998 MHz in its worst mismatch sample) and fast_hot's
       code 7 at 0.982 MHz (held grid 0.970 to 0.994 MHz).
     - ``response`` (``cutoff_trimmed`` and ``cutoff_trimmed_mismatch``) at every corner
   * - 28
     - serious
     - A twin diode in cmfb_amp that shared the drive side's current would leave each load unit
       about half a tail unit's current. In ``cmfb_twin_dc`` such a diode takes the node to 0.60 V
       at tt, with load over tail current of 0.59.
     - ``cmfb_twin`` gives the twin diode its own switched sink of one diode current, behind a copy
       of the drive-side device so that the sink sees the same VDS. Load over tail current is 0.999
       in both modes.
     - ``cmfb_twin_dc`` at tt, slow_cold and fast_hot (block level), and ``stability`` and
       ``stability_wide`` (``loop_margin``, ``wide_loop_margin``) at codes 0 and 7 at every corner
   * - 29
     - serious
     - (2 MHz part) With G doubled and the injector's g_s left as it is, g_s / G would halve, and
       the servo's range and corner with it.
     - The injector has a twin switched by ``ent`` and ``enlb`` like the transconductors' twins,
       so g_s / G stays at 0.12 in both modes.
     - ``servo_response_wide`` (``wide_servo_highpass``: 0.266 to 0.726 kHz in ``bash .ci/run`` on
       f2cc234, as at 1 MHz), ``servo_startup_wide``, ``servo_stability_wide`` and
       ``servo_settling_wide`` at every corner. ``servo_dc_wide`` and ``servo_offset_wide`` were run
       by hand at tt and fast_hot only and are left out of the sign-off; their rows and the
       slow_cold failure of ``servo_settling_wide`` stand in ``signoff/pending``
   * - 30
     - serious
     - With its gates left biased, a twin tail opened only at its drain still moved vbn by 80 to
       120 mV at each bw edge, for about 340 ns with the channel's eight pairs on one bias.
     - The twin tail is split in halves, one opened at its drain and one at the foot of its bar,
       so their charge on vbn largely cancels (at most 32 mV). The bw driver orders the enables by
       logic, with 7.7 to 13.3 ns between them (see 37).
     - ``twin_edge`` and ``twin_vbn`` at tt, slow_cold and fast_hot (block level), and
       ``startup_wide`` (``wide_vce``) at every corner
   * - 35
     - serious
     - An off 8-unit twin adds about 217 fF a side to its node (load overlap and drain junction),
       not the plan's 60 fF, so the C_fix re-size of finding 26 would fall short.
     - The re-size of 26 takes the twins as they are in the netlists, the drawn ones included.
     - ``twin_cap`` at tt, slow_cold and fast_hot (block level), and ``response`` at every corner
   * - 36
     - serious
     - At each bw edge the node common mode moves by 489 mV (bw rising) and 398 mV (bw falling) at
       code 0 at tt, and takes about 7 µs to settle, because the twin tail draws its current at once
       while its load waits for its source node to charge through R_S.
     - Partly open. With the shorter gap of 37 the node dips 291 to 319 mV when bw rises and peaks
       109 to 196 mV when it falls (``twin_edge``). In the channel both outputs are back within
       10 mV 1.3 to 5.4 µs after the edge at tt, and the largest VCE stays under 1.5 V. The twin
       still does not bring its load current up with its tail current.
     - ``startup_wide`` (``wide_vce``, and ``wide_bw_settling`` reported) at every corner
   * - 37
     - serious
     - In the channel at slow_cold the rising bw edge pulled biquad_2's n1 from 1.50 V to 0.27 V,
       and the transient stopped in the output buffer, because the eight twin tails ran without
       their loads for the whole 56 to 83 ns between the enables.
     - The bw driver's delay capacitor cut from about 1 pF to 0.1 pF. The gates keep the order, and
       the gap is 7.7 to 13.3 ns. ``signoff sim`` before the last C_fix cut and the compacted
       layout gave 1.32 V at slow_cold, 1.35 V at tt and 1.435 V at fast_hot. With the bench shunts
       of 40 the 2 MHz supply ramp had lifted gin of biquad_1 to 1.556 V at fast_hot; with the
       start-up deck's ``rshunt=1e12``, ``signoff sim`` gives 1.433 V there.
     - ``startup_wide`` (``wide_vce``) at every corner
   * - 38
     - serious
     - In ``bash .ci/run`` on 9a3be00, the 1 ms supply ramp at slow_cold with the input rising after
       it stopped at both codes 0.9 µs into the input's rise, with a NaN in the self-heating of the
       output buffer's xqn. The same deck stops there with ``rshunt`` at 1e12 or left out. It ran
       through in the CI run on 6532583, before the twins, the redrawn section and the C_fix cut.
     - With the start-up deck's ``rshunt=1e12`` (40) every 1 ms case at slow_cold runs through in
       ``signoff sim``, largest VCE 1.290 V. Why the runs with 1 GΩ stop is not found.
     - ``startup`` at slow_cold
   * - 39
     - serious
     - The 1 kHz over 100 kHz noise ratio read 1.79 at ss/wcs and 85 C, outside the sign-off corners,
       from the base-current flicker of single-emitter pairs.
     - Four-emitter npn13G2 in every pair and follower, larger output tails. 1.341 there.
     - ``signoff/warm_noise.toml`` (``warm_flicker_ratio``)
   * - 40
     - moderate
     - Input held low through start-up: gin read 1.528 V at fast_hot, as 1 GΩ bench shunts on 168 gate fingers held the drawn n1 100 mV high.
     - The start-up deck sets ``rshunt=1e12``: 1.399 V.
     - ``startup_low`` (``startup_low_vce``)
   * - 41
     - moderate
     - In ``bash .ci/run`` on 872468f the 2 MHz held grid found no operating point at slow_cold (27 C, 2.375 V) or fast_hot (-40 C, 2.5 V): every ngspice fall-back failed.
     - Open; its rows stand in ``signoff/pending``.
     - ``response_wide`` at slow_cold and fast_hot
