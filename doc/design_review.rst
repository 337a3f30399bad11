Design review
=============

The plan was reviewed against the specification and the locked limits before
any design work, and again later by reading the plan alone. Each finding below
has its failing case, its severity, the fix taken into the design and the test
or run that covers it. Nothing in the reviews was simulated; the runs named in
the last column are the ones that now cover each case.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A StrongARM with a PMOS pair resets while its clock is high. The first
       clock (inverted CLK gated in the decide cycles) kept it evaluating
       through sampling and stored every bit one cycle late.
     - critical
     - ``comp_clk`` is CLK OR NOT decide, made in the register. The latch
       resets through sampling and each high half and evaluates in the low
       halves of cycles 4 to 13. Every block bench drives it the same way.
     - ``converter`` (rows convert_typical, convert, codes)
   * - DR2
     - The sampler's input-dependent channel charge makes the held difference
       1 to 3 % larger than the input, several LSB at the end inputs, which a
       model with DAC weights alone cannot follow.
     - critical
     - The sampler bench fits the held transfer at the eight inputs and prints
       the injection gain. Half-width dummies hold it at 1.44 % at fast_hot.
     - ``sampler`` (``injection_gain_pct``); the model's block runs once the
       model is built
   * - DR3
     - The latch has no DC state for ``.noise``: held in evaluate it is either
       decided or metastable.
     - critical
     - ``.noise`` on the biased preamp, plus a bench copy of the latch with
       the cross-coupled pair cut, integrated to 1/(2 t_int) and divided by
       the preamp gain. The sum is printed as an estimate.
     - ``comparator_noise``
   * - DR4
     - Tracking distortion of the sampler was missing from the SNDR budget.
     - major
     - The sampler bench prints the Ron spread and HD3 of a coherent sine on
       the sampler and arrays, held to -66 dBc by a project row. The model
       tracks through tau(v) fitted to the same bench's sine, so the
       distortion is in the ``sndr`` row.
     - ``sampler`` (row sampler_hd3); ``model`` (row sndr)
   * - DR5
     - The preamp pair's flicker noise was left out; with 10 um^2 the
       comparator total rose past the stretch row.
     - major
     - Pair gate area 20 um^2 a side (4 x 10/0.5), set by the gm/ID table.
     - ``comparator_noise``
   * - DR6
     - A transistor copy of the register in the converter deck would have
       taken the run past its CPU budget.
     - major
     - The converter decks co-simulate the register. The ``power`` bench
       alone carries the synthesised register in transistors, at tt.
     - ``power``; CPU times in the design notes
   * - DR7
     - The kickback bench's top plates had no DC path, so the operating point
       was singular.
     - minor
     - The bench includes the sampler, tracks, and opens at the real edge.
     - ``kickback``
   * - DR8
     - The DAC switching power was counted twice in the power table.
     - minor
     - 11 uW for both arrays.
     - ``power``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - The preamp pair's gate charge on the top plates changes nonlinearly
       between the held input (one device off at full scale) and the balanced
       last decision. A held-voltage transfer, Ron(V) and constant DAC
       weights cannot show it, so the model could overstate SNDR.
     - major
     - The model's input transfer is taken from input to balanced decision
       with the biased comparator connected, at 37 held inputs, and the term
       enters the noise and linearity budget. The ``gate_charge`` run found
       5.3 fC peak at tt (0.66 LSB, and 0.78 LSB at fast_hot), about half the
       estimate in the finding. The preamp's tail is now held off while
       tracking, which leaves 0.006 to 0.008 LSB.
     - ``gate_charge`` (run by hand, no row); ``front_end`` (row
       front_end_transfer); ``model`` takes the held transfer at balance from
       the ``front_end`` holds (row sndr), and ``agreement`` compares its
       codes with the transistors' (row model_agreement)
   * - DR10
     - Delay, kickback and codes are bound with the extracted comparator, yet
       the benches load the schematic, so a drawn comparator could pass on
       its schematic figures.
     - major
     - The comparator gets its own configuration of kind analog once drawn.
       The delay, kickback and converter benches then load its extracted
       netlist, fail if it is missing, and print which netlist they used.
       Until then the three rows are held to the schematic and listed.
     - ``comparator_delay``, ``kickback``, ``converter`` on the extracted
       comparator; ``signoff/comparator.toml``
   * - DR11
     - Stepping the offset search by ``alterparam`` and ``reset`` could draw
       new mismatch at every step and report a sigma about 0.7 of the true
       one.
     - major
     - The search steps the input source with ``alter``, which keeps the
       devices of the sample. Each sample repeats the search with 3 mV
       inserted in series with the input and prints the error of the
       difference.
     - ``comparator_offset`` (project row offset_search)

Review after the first build
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - A 128-frame sine through the whole converter on transistors read
       54.4 dB at tt and 52.5 dB at the other corners. The charge on the top
       plates changed nonlinearly between the hold and the last decision,
       mostly the preamp pair's gate charge, with the switches' injection
       and the dummies' channels on top.
     - critical
     - The preamp tail is pulled to VDD while tracking and let go about
       3 ns after the hold, so the pair is off when the charge is frozen and
       its charge is linear in the input. The ``front_end`` bench reads the
       held input at the last decision's DAC state and holds its departure
       from a line to 0.25 LSB.
     - ``front_end`` (row front_end_transfer); ``gate_charge``; ``make sine``
       at three corners, recorded in the design notes
   * - DR13
     - With switched wells, the main nfet conducts to 1.07 V at slow_cold
       while its half-width dummy with the body at VSS is off above 0.90 V,
       which leaves a bump of about 0.43 LSB near Vid = 0.34 V.
     - major
     - Each well returns to its rail about 1 ns before the switch gates
       open, so switch and dummy turn off with the same body.
     - ``sampler`` (cubic residue); ``front_end``; ``sampler_wells`` in
       ``signoff/sampler.toml`` on the drawn sampler (row
       sampler_well_return, every well back within 5 % of its rail before its
       switch's gate crosses threshold)
   * - DR14
     - Switch width for -70 dBc adds 0.22 to 0.29 pF to each top plate and
       pulls the full scale at fast_hot below the sine's 0.9 V peak.
     - major
     - The tracking target is -66 dBc at every corner, and width is bought
       only while a VREF / (1 + k) stays above 0.92 V.
     - ``sampler`` (``hd3_dbc``); ``converter`` (``gain_error_pct``);
       ``make sine`` (lowest and highest code)
   * - DR15
     - A noise-free 128-frame sine cannot resolve a harmonic near -70 dBc
       (about +-3 dB).
     - minor
     - 128 frames while iterating, one 1024-frame run at the worst corner to
       close the work.
     - ``make sine FRAMES=1024``, recorded
   * - DR16
     - A model that takes only the held transfer would read 0.5 dB high even
       at the 0.25 LSB limit.
     - minor
     - The ``front_end`` bench writes its residual curve for the model to
       take as an input-dependent offset.
     - ``front_end`` (``front_end_residual.txt``); ``model`` (row sndr);
       ``agreement`` (row model_agreement); ``make model-sine`` against
       ``make sine``, recorded in the design notes
   * - DR17
     - The preamp tail sits close to the mirror's saturation voltage at
       slow_cold, and at slow and hot with 1.62 V the current may fall.
     - minor
     - The preamp bench prints the tail current, held within 10 % of 60 uA
       at -40, 27 and 125 C at every corner, which includes slow and hot at
       1.62 V.
     - ``preamp`` (row tail_current); the crossing table
   * - DR18
     - The drawn comparator's schematic still held its wire estimates, so
       LVS would fail on a clean layout, or the benches would run the
       schematic without a word.
     - major
     - The wire instance goes in the same change that gives the comparator
       its layout key. The noise bench places the preamp and latch one by
       one with a bench copy of their wiring, because its row is judged on
       the schematic.
     - ``signoff/comparator.toml`` (lvs); the notes of ``signoff run``.
       The same holds for the whole core: ``sar_analog`` lost its wire
       estimates when it was drawn, and ``signoff/core.toml`` (lvs) compares it
   * - DR19
     - The latch copy in the noise bench could keep old devices after the
       latch is resized.
     - minor
     - A test compares the copy's devices and sizes with the cell's, apart
       from the documented cuts.
     - ``tests/test_strongarm_copy.py`` in ``make test``

Review of the drawn arrays and the offset trim
----------------------------------------------

This review read the plan for the drawn arrays and drivers and for the
comparator offset trim, with the landed cells, register and design notes. Its
figures are estimates from the project's own numbers. DR22 belongs to the
drawn array, and DR20, DR21, DR23 and DR24 to the offset trim. All five are
built and their last column names the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - The register's co-simulation vector already holds 32 bits, and the
       bridge stalls on a wider one. The trim code and the shorting switch
       need seven more, and calibration frames after reset would shift every
       deck that reads a code at each rising ``sample``.
     - critical
     - No vector wider than 32 bits, a test that fails on a wider wrapper,
       and decks that find their frames from ``DVALID`` or the end of
       calibration.
     - ``tests/test_cosim.py`` in ``make test`` (the one wrapper holds 31
       output bits, because a second Icarus instance cannot run in the same
       ngspice process), and ``converter``, ``agreement``, ``power`` and
       ``make sine``, which calibrate first and read each code before
       ``DVALID`` rises
   * - DR21
     - A shorting switch of regular-threshold devices barely conducts with
       both plates near 0.9 V at slow_cold, so the search sees the last held
       input and drives the trim to an end stop.
     - critical
     - A transmission gate of lvt devices, at most 5 kohm at 0.9 V at
       slow_cold and the slow crossings, gates 0.4 V beyond off when open,
       and its capacitance counted in the full-scale margin.
     - ``short_switch`` (rows short_on_resistance and short_leakage at
       -40, 27 and 125 C at every corner), ``trim_inserted`` at every corner
       (rows trim_residual_plus and trim_residual_minus), and the converter
       rows and ``make sine`` with the switch in place
   * - DR22
     - One unit moved between bits 9, 8 and 7 costs 1 to 2 LSB of DNL, but
       LVS merges parallel units and accepts 1 %, so the drawn array still
       matches its schematic.
     - major
     - A bench on the extracted array prints each bit's capacitance and the
       worst bit against the sum below it, held at 0.25 LSB. The planted
       fault moves one unit of bit 8 to the bit 7 column. The installed LVS
       did report that move too (0.39 % on bit 8's merged area), but the
       weight row is what bounds the DNL.
     - ``cdac`` (row cdac_weight_error) and ``fault-cdac-layout`` in
       ``signoff/cdac.toml``
   * - DR23
     - With one decision a trim bit and 150 uV of comparator noise, about
       3 % of parts leave more than 0.5 mV, and a plain binary search stops
       anywhere within one step.
     - major
     - Each trim bit is a majority of three decisions over two frames, and
       the last step keeps the nearer of codes c and c + 1. The ``trim``
       bench gets a seeded noise source sized from ``.noise``.
     - ``trim`` (row trim_residual, 3 sigma of 30 mismatch samples at tt
       with seeded noise), ``rtl/sar_logic_cal_tb.sv`` in ``logic``, and
       ``make calibration``. The half-step test takes nine decisions
   * - DR24
     - A current step is worth dI / gm1 at the input and gm1 falls 1.3 to
       1.5 times from -40 to 125 C, so a code found at one temperature
       leaves 1.3 to 1.5 mV on a 3 mV part at the other end.
     - major
     - A unit current that follows gm1, or a recorded drift and a rule for
       calibrating again in the datasheet.
     - ``make calibration`` (calibrated at 27 C, read at -40 and 125 C) and
       the datasheet's calibration section. The unit current stays on the
       tail's mirror, with a local reference that tracks process, and the
       datasheet gives the drift and the rule for calibrating again

Review of the whole core drawn and of the power modes
-----------------------------------------------------

This review read the plan for drawing the sampler, the bias and the whole
core, and for the power modes, with the landed cells, register, sign-off
configuration and design notes. Its figures are estimates from the project's
own numbers. DR27 and DR30 belong to the drawn core and are built. DR25,
DR26, DR28 and DR29 belong to the power modes (the preamp's duty cycle,
conversion on request and periodic calibration), which are not built yet, so
their last column names the runs that are planned to cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - If the bias is turned off each frame by pulling the mirror's gates
       low, about 1 pF of tail and trim gates recharges from 20 uA and drags
       the trim's reference, so the first decisions of a frame and the first
       calibration votes see an offset that the trim has not cancelled.
     - critical
     - Series switches in the mirror's output and the trim units' buses,
       driven by one enable from the register. The diode, the mirror's gates
       and the trim's reference stay biased whenever IBIAS flows.
     - Power modes, not built yet: ``comparator_wake`` (DR28) is planned to
       cover it
   * - DR26
     - A 0.18 mW row for back-to-back frames is out of reach by the plan's own
       estimate of about 0.184 mW with the register's added flops.
     - major
     - A power table by parts, and the row at 0.19 mW at tt.
     - Power modes, not built yet: ``power`` at tt is planned to cover it
   * - DR27
     - The built mirror gives 2.79 to 2.91 times IBIAS with the tail at 0.17
       to 0.29 V, because its outputs sit 0.4 to 0.6 V below the diode's
       drain, so a band of 3 plus or minus 3 % fails on a clean tree.
     - major
     - The drawn bias is held to the tail row's band of 2.7 to 3.3 at -40,
       27 and 125 C with the tail at 0.2 V.
     - ``bias`` in ``signoff/bias.toml`` (row bias_tail_ratio, 2.81 to 2.84
       on the extracted bias at every corner and temperature)
   * - DR28
     - A code row cannot see a wrong first decision after the enable, because
       the eight inputs decide their upper bits with tens of LSB of
       overdrive.
     - major
     - An offset search on the first decision after the enable, after idle
       and in a back-to-back frame, with 3 mV inserted each way.
     - Power modes, not built yet: ``comparator_wake`` is planned to cover it
   * - DR29
     - Idles of 100 us inside the converter and power decks would take one
       run to 40 to 120 CPU minutes a corner, and a fault aimed at ``power``
       reruns the costliest bench.
     - major
     - Idles of a few microseconds in the decks, the 100 us case and the
       power against rate in a make target outside CI, and the idle fault
       caught by a short ``idle`` deck.
     - Power modes, not built yet: the ``idle`` row, ``fault-idle-trim`` and
       ``make power-rate`` are planned to cover it
   * - DR30
     - A coupling row that takes every moving net's coupling to the two top
       plates fails on any array, because bit 9's bottom plate couples tens
       of femtofarads to its own top plate and almost nothing to the other.
     - minor
     - A net on the axis is compared with itself, and each bottom plate and
       driver input with the same bit of the other side, to its own plate
       and across.
     - ``core_coupling`` in ``signoff/core.toml`` (row core_coupling, at most
       0.5 fF) and ``fault-core-coupling``, which runs the latch clock 40 um
       beside one top plate with no shield
