Design review findings
======================

Two reviews of the plan of the stimulator channel and the monitor modulator are recorded here. The
first review (R1 to R9) found faults by short ngspice runs of the kit's HV models. The second (S1 to S5) found
cases by reading the plan and the specification, and each was then checked here by the shortest run that
shows it. This table holds each finding with the part of kolpak that answers it and the test or run that
covers it. A finding whose part is not built yet has a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - critical
     - The sink was sampled with its cascode off. The output mirror sat in triode and released about a third
       of its channel charge onto the held gate when the cascode turned on, so the packet read 113 to 123 uA.
     - The mirror and cascode of ``stim_sink`` conduct from before the sample opens until after the packet,
       and a make-before-break steering pair moves the current between the dump branch and the output. The
       hold capacitor is sized by the hold rule with the gate-charge term.
     - Covered now: the ``sink_hold_error`` row of ``signoff/stim_channel.toml`` (held against tracking,
       at most 0.5 %) at tt, slow and fast after extraction. The channel's packet row waits for the channel.
   * - R2
     - major
     - A ramp made by slowing the cascode gate gives an S-shaped current whose peak slope is about 4 times
       ``A'/t_R``, and the crosstalk peak came to 8 to 10 %.
     - The ramp is made by the steering pair and sized on the measured ``k``. The crosstalk prediction
       applies eq. (3) to the simulated current.
     - Partly now: the ramp rule and its ``k`` are unit-tested in ``tests/test_equations.py`` with an
       S-shaped case of k near 4. The ramp generator and the crosstalk bench wait for the channel (S2).
   * - R3
     - major
     - The recharge rule was evaluated with ``cap = bcs``, although the deficit grows with capacitance, and
       it left out the static current through the switches.
     - Every bound is evaluated at every crossing of process, supply, temperature and passive corners in
       ``kolpak/corners.py``, and each variable is taken at its own worst end.
     - Partly now: ``tests/test_corners.py`` checks that the reduction takes ``wcs`` for a bound that grows
       with capacitance and ``bcs`` for one that shrinks, with values in both orders. The deficit rule and the
       droop bench wait for the channel.
   * - R4
     - major
     - With switches sized well inside the recharge rule, halving ``S_GND`` still passed, so the planted fault
       was not caught.
     - The switches are sized by the deficit rule with its static term and a stated margin.
     - Waits for the channel: the ``S_GND`` fault and the sizing test that simulates the switches.
   * - R5
     - major
     - The isolation prediction used only the switches' off capacitance and missed the bottom plate of
       ``C_S`` and the buried-layer junction, so it was 28 to 40 dB off.
     - One quantity, ``C_sub``, feeds the isolation and the crosstalk predictions, with the well junctions
       computed from the drawn areas. nBuLay is drawn only under the NMOS devices.
     - Partly now: ``stim_sink`` draws nBuLay only under its NMOS tub. The junction term, the reader of the
       extracted netlist and the isolation bench wait for the channel.
   * - R6
     - major
     - With both switches off and ``C_dl`` in the termination, the isolation bench had no DC path to the
       isolated rails and read -36 to -40 dB.
     - The isolated rails are biased through 100 H inductors and the deck checks the operating point.
     - Waits for the isolation bench.
   * - R7
     - major
     - The crosstalk prediction took one channel's capacitance to ``GND`` as ``C_P`` and was twice the bench.
     - ``C_P`` is the series combination of the two channels' ``C_sub``, and the tissue path joins A's
       sink-side electrode to B's supply-side electrode.
     - Partly now: ``tests/test_equations.py`` holds the crosstalk response against ``scipy.signal.lsim``
       with unequal channel capacitances, tightly enough to catch a factor of 2 or swapped taus. The bench
       waits for the channel.
   * - R8
     - major
     - A ``trnoise`` source on every sampling switch made one FFT record take most of a day.
     - Noise enters as one source per modulator input, changed once per sampling period.
     - Waits for the modulator.
   * - R9
     - critical
     - The sign-off benches did not fit in 60 minutes on 2 cores.
     - Short bench records, each bench timed on 2 cores and given its ``minutes``.
     - Partly now: ``doc/ci_budget.rst`` records the measured stages of this release. The channel and
       modulator benches wait for their parts.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - id
     - case
     - check here
     - answer
   * - S1
     - The H-bridge has no off state, so between packets both channels' supply-side electrodes sit on
       ``VDDH`` and the charge left on ``C_dl`` leaks round the tissue path, about 5 % of the phase charge
       over a train of 20.
     - Not run: the H-bridge is not built yet.
     - Not built yet. The bridge will take a ``GNDI``-referenced enable that opens all four switches whenever
       ``CONN`` is high (``doc/stim_channel.rst``), and a two-channel train of 20 packets will check each
       electrode's net charge. Listed in ``signoff/pending``.
   * - S2
     - No circuit makes the steering ramp, so a bench with a slow ``PKT`` edge would pass the crosstalk row
       while a user's 1 ns edge gives about 40 %.
     - Not run: the crosstalk bench is not built yet. ``stim_sink`` drives its steering pair from two
       inverters, so its current edge is as fast as the logic.
     - Not built yet. A ramp generator on the isolated rails, between ``PKT`` and the steering gates, will be
       sized by the ramp rule at every crossing, and every bench drives ``PKT`` with 1 ns edges (the sink
       benches already do). Listed in ``signoff/pending``.
   * - S3
     - At an oversampling ratio of 64 the one-bit quantisation noise alone breaks both modulator rows.
     - ``studies/dsm_quantisation.py``, an ideal one-bit second-order loop with integrator gains of 0.5, a
       -6 dBFS sine and a 65536-point FFT with a periodic Hann window: 128.7 uVrms in band and 68.8 dB SNR at a ratio of 64,
       4.1 uVrms and 98.8 dB at a ratio of 256.
     - Holds. The modulator will run at 4 MHz (ratio 256) with the 7.8 kHz band (``doc/dsm_monitor.rst``).
       Its rows stay in ``signoff/pending`` until the modulator is built.
   * - S4
     - With 2048 samples and a ratio of 64 the band holds only bins 0 to 16, so a sine on bin 3 leaves no
       noise bin, and a sine on bin 7 or higher puts the third harmonic out of band.
     - Not run: the FFT bench is not built yet.
     - Not built yet. The noise row will be measured in its own record with the input shorted, excluding only
       the DC bins, and the SNDR sine will sit below a third of the band (``doc/dsm_monitor.rst``). Listed in
       ``signoff/pending``.
   * - S5
     - With 1.5 V across one electrode, two channels pulsing together move their isolated rails about 0.75 V
       beyond the supply rails, so the power-switch junctions conduct.
     - Not run: the crosstalk bench and the power switches are not built yet.
     - Not built yet. The crosstalk bench will get a 1.5 V load case that fails when a junction conducts, and
       the power switches will get wells and off-state gate levels that block that excursion
       (``doc/stim_channel.rst``). Listed in ``signoff/pending``.
