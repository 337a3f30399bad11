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
       the sampler and arrays. The 30 ohm target is missed at slow_cold (see
       the design notes), so this stays open against the ``sndr`` row.
     - ``sampler`` (``ron_spread_ohm``, ``hd3_dbc``); ``model`` once built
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
     - The model's input transfer is to be fitted from input to balanced
       decision with the biased preamp connected, on a fine input grid, and
       the term enters the noise and linearity budget. The ``gate_charge``
       run found 5.3 fC peak at tt (0.66 LSB, and 0.78 LSB at fast_hot),
       about half the estimate in the finding.
     - ``gate_charge`` (run by hand, no row); open until the model is built
       (pending list)
   * - DR10
     - Delay, kickback and codes are bound with the extracted comparator, yet
       the benches load the schematic, so a drawn comparator could pass on
       its schematic figures.
     - major
     - The comparator gets its own configuration of kind analog once drawn.
       The delay, kickback and converter benches then load its extracted
       netlist, fail if it is missing, and print which netlist they used.
       Until then the three rows are held to the schematic and listed.
     - ``comparator_delay``, ``kickback``, ``converter``; pending list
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
