Design review findings
======================

Three reviews of the plan of the stimulator channel and the monitor modulator are recorded here. The first
review (R1 to R9) found faults by short ngspice runs of the kit's HV models. The second (S1 to S5 and B1)
found cases by reading the plan and the specification, and those whose parts exist were checked here by the
shortest run that shows them. The third (T1 to T5) worked the plan as revised for the second with short
ngspice runs of its own. This table holds each finding with the part of kolpak that answers it and the test or
run that covers it. A finding whose part is not built yet reads "Not built yet" and has a row in
``signoff/pending``.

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
       at most 0.5 %) at tt, slow and fast after extraction. The channel's ``packet`` bench prints the same
       comparison for the whole channel, and its row is met after extraction of the whole channel.
   * - R2
     - major
     - A ramp made by slowing the cascode gate gives an S-shaped current whose peak slope is about 4 times
       ``A'/t_R``, and the crosstalk peak came to 8 to 10 %.
     - The ramp is made by the steering pair and sized on the measured ``k``. The crosstalk prediction
       applies eq. (3) to the simulated current.
     - Partly now: the ramp rule and its ``k`` are unit-tested in ``tests/test_equations.py`` with an
       S-shaped case of k near 4. ``stim_ramp`` makes the ramp on the steering pair, and kolpak sizes its
       capacitor by the rule with ``k`` measured on the generated current at 20 crossings
       (``tests/test_channel.py`` holds the rule at a case just inside and just past it). The crosstalk bench
       prints ``crosstalk_ramp_pct`` at tt, slow and fast, and ``tests/test_predict.py`` holds eq. (3) applied
       to the bench's own packet current within 30 % of it (2.17 % against 2.19 % at tt).
   * - R3
     - major
     - The recharge rule was evaluated with ``cap = bcs``, although the deficit grows with capacitance, and
       it left out the static current through the switches.
     - Every bound is evaluated at every crossing of process, supply, temperature and passive corners in
       ``kolpak/corners.py``, and each variable is taken at its own worst end.
     - ``tests/test_corners.py`` checks that the reduction takes ``wcs`` for a bound that grows with
       capacitance and ``bcs`` for one that shrinks, with values in both orders. The power switches are sized
       by the deficit rule with its static term (``tests/test_channel.py``), and the droop bench is met on the
       channel's schematic at tt, slow and fast and, outside CI, at ss, 3.0 V, 85 °C with cap ``wcs``
       (``doc/stim_channel.rst``). After extraction of the whole channel the recharge row is missed at every
       corner by a static drop of the rail (``stim_channel:spec:recharge``).
   * - R4
     - major
     - With switches sized well inside the recharge rule, halving ``S_GND`` still passed, so the planted fault
       was not caught.
     - The switches are sized by the deficit rule with its static term and a stated margin.
     - Covered on the schematic: ``S_GND`` takes ``power.sgnd_share`` of the deficit budget, which kolpak
       requires to exceed ``margin.recharge - 1``. ``tests/test_power.py`` simulates the rendered switches at
       the crossing that set them, and the fault ``sgnd_halved_sizing_test`` fails it. After extraction
       ``spec:recharge`` fails without the fault, so ``sgnd_halved`` can't be caught by it and is open
       (``stim_channel:faults:sgnd_halved``).
   * - R5
     - major
     - The isolation prediction used only the switches' off capacitance and missed the bottom plate of
       ``C_S`` and the buried-layer junction, so it was 28 to 40 dB off.
     - One quantity, ``C_sub``, feeds the isolation and the crosstalk predictions, with the well junctions
       computed from the drawn areas. nBuLay is drawn only under the NMOS devices.
     - Covered after extraction. nBuLay is drawn only under NMOS tubs. ``kolpak/extracted.py`` reads
       ``C_sub`` from the extracted channel, and ``kolpak/junctions.py`` computes the junction of every drawn
       well inside the guard ring with the kit's ``isolbox``; the kit's extraction rules carry no well
       junction, so the benches add it less what extraction carries on ``VDDI``. ``C_sub`` is 4.9 pF against
       kolpak's estimate of 3.0 pF (``doc/stim_channel.rst``), and ``tests/test_isolation.py`` holds the
       prediction within 3 dB of the isolation bench on the extracted channel (-31.01 against -31.07 dB at tt).
       The row is missed (``stim_channel:spec:isolation``).
   * - R6
     - major
     - With both switches off and ``C_dl`` in the termination, the isolation bench had no DC path to the
       isolated rails and read -36 to -40 dB.
     - The isolated rails are biased through 100 H inductors and the deck checks the operating point.
     - The isolation bench fails its measure when the operating-point rail is more than 10 mV from ``vdd``
       (``tests/test_isolation.py`` at 9.5 and 10.5 mV either way). Biased through 1 GOhm instead, it agrees
       within 0.1 dB at tt, slow and fast. At tt and fast that operating point was not found at reltol 1e-4
       with the switches of the previous release; at 1e-3 with the larger switches it is.
   * - R7
     - major
     - The crosstalk prediction took one channel's capacitance to ``GND`` as ``C_P`` and was twice the bench.
     - ``C_P`` is the series combination of the two channels' ``C_sub``, and the tissue path joins A's
       sink-side electrode to B's supply-side electrode.
     - Covered after extraction. ``tests/test_equations.py`` holds the crosstalk response against
       ``scipy.signal.lsim`` with unequal channel capacitances. The crosstalk bench joins A's sink-side to B's
       supply-side electrode, and ``tests/test_predict.py`` holds the prediction with ``C_P`` the series
       combination of both channels' ``C_sub`` within 30 % of ``crosstalk_ramp_pct`` of two extracted
       channels (3.186 % against 3.167 % at tt). The fault ``tau_swapped`` fails that test.
   * - R8
     - major
     - A ``trnoise`` source on every sampling switch made one FFT record take most of a day.
     - Noise enters as one source per modulator input, changed once per sampling period.
     - Waits for the modulator.
   * - R9
     - critical
     - The sign-off benches did not fit in 60 minutes on 2 cores.
     - Short bench records, each bench timed on 2 cores and given its ``minutes``.
     - Not met. ``doc/ci_budget.rst`` records the measured stages of this release. With every channel bench
       on the channel extracted with resistance, CI does not end within 60 minutes on 2 cores (62 minutes on
       6 cores at a largest step of 2 ns, before the one-channel benches went to 1 ns), although the benches were shortened (one packet in the crosstalk benches, three loads in the
       compliance bench, the benches starting from the operating point, ``reltol`` 1e-3).

Second review
-------------

B1 was found by working S5 through the bridge sequence by hand. S3 and S4 replace the modulator clock and the
FFT record of R9.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 24 34

   * - id
     - severity
     - case
     - check here
     - answer
   * - S1
     - major
     - The H-bridge has no off state, so between packets both channels' supply-side electrodes sit on
       ``VDDH`` and the charge left on ``C_dl`` leaks round the tissue path, about 5 % of the phase charge
       over a train of 20.
     - ``studies/channel_trains.py``: two channels running 20 cathodic packets, a gap and 20 anodic packets in
       opposite phases at tt on the schematic.
     - Built. ``stim_bridge`` takes a ``BRIDGE`` input referenced to ``GNDI``; all four switches are open
       while it is low, and the benches raise it only while the channel is isolated. Weak keepers hold both
       electrodes near ``VDDI`` between packets and turn off while the pre-connects may be closed, and the
       bridge closes and opens through pre-connects (T1, T2). The two-channel train left 2.886 pC on A's
       electrode and -2.687 pC on B's, 0.26 % and 0.24 % of a phase, against about 5 % before. The same run
       found the reconnect peak growing with the charge on ``C_dl`` to 10 % of the packet at the 20th packet
       (``kolpak:crosstalk:long_train``, ``doc/stim_channel.rst``).
   * - S2
     - major
     - No circuit makes the steering ramp, so a bench with a slow ``PKT`` edge would pass the crosstalk row
       while a user's 1 ns edge gives about 40 %.
     - Crosstalk bench at tt, slow and fast with 1 ns edges on ``PKT``.
     - Built. ``stim_ramp`` sits on the isolated rails between ``PKT`` and the steering gates, and
       its capacitor is sized by the ramp rule at 20 crossings with ``k`` measured on the generated current.
       Every bench drives ``PKT`` with 1 ns edges. The crosstalk bench, driven so, reads 2.20, 1.96 and
       2.39 % for the packet ramps at tt, slow and fast on the schematic, and about 3 % with one packet of
       two extracted channels (``doc/stim_channel.rst``).
   * - S3
     - major
     - At an oversampling ratio of 64 the one-bit quantisation noise alone breaks both modulator rows.
     - ``studies/dsm_quantisation.py``, an ideal one-bit second-order loop with integrator gains of 0.5, a
       -6 dBFS sine and a 65536-point FFT with a periodic Hann window: 128.7 uVrms in band and 68.8 dB SNR at
       a ratio of 64, 4.1 uVrms and 98.8 dB at a ratio of 256.
     - Holds. The modulator will run at 4 MHz (ratio 256) with the 7.8 kHz band (``doc/dsm_monitor.rst``),
       and its OTA settling and its two records of 8192 samples are sized for that clock. Its rows stay in
       ``signoff/pending`` until the modulator is built.
   * - S4
     - major
     - With 2048 samples and a ratio of 64 the band holds only bins 0 to 16, so a sine on bin 3 leaves no
       noise bin, and a sine on bin 7 or higher puts the third harmonic out of band.
     - Not run: the FFT bench is not built yet.
     - Not built yet. Each modulator row gets its own record of 8192 samples, so the band holds 16 bins. The
       noise row is measured with the input shorted and leaves out only the DC bins. The SNDR sine sits on
       an odd bin below a third of the band, and every other in-band bin except DC counts as noise and
       distortion. A shorter record is used for neither row. Unit tests of the FFT reader with a planted idle
       tone and a planted third harmonic will cover it. Listed in ``signoff/pending`` as
       ``dsm_monitor:spec:inband_noise``, ``dsm_monitor:spec:sndr`` and ``dsm_monitor:cell:dsm_monitor``.
   * - S5
     - major
     - With 1.5 V across one electrode, two channels pulsing together move their isolated rails about 0.75 V
       beyond the supply rails, so the power-switch junctions conduct.
     - ``switch_leak`` bench, a DC sweep of the isolated rails from 0.75 V inside to 0.75 V beyond the
       global rails with the switches off, at tt, slow and fast after extraction.
     - Partly built. ``S_VDDH``, ``S_GND`` and ``S_REF`` are single devices with their wells and off-state
       gates on the higher and the lower of each rail pair, and the project's row ``switch_leak`` holds the
       sweep at 1 uA or less. The excursion case of the crosstalk bench puts 1.5 V across A's electrode with
       a 15 kOhm load. On the schematic the rails moved 0.64 V beyond the global rails and
       ``switch_leak_ua`` read 0.24 to 0.31 uA (the project's row ``switch_leak_excursion``, at most 1 uA).
       After extraction, whose devices carry their drain and source junctions, it reads 5 to 8 uA, and the
       largest voltage across any device exceeds 3.6 V (``stim_channel:spec:switch_leak_excursion`` and
       ``stim_channel:spec:device_voltage``, both missed; ``doc/stim_channel.rst``).
   * - B1
     - major
     - When the bridge closes after isolation, the tissue joins two floating sections whose electrode nodes
       differ by the voltage on A's ``C_dl``, and ``C_P`` times that voltage moves through the tissue within
       ``tau2`` of about 2 ns. The 21 mV that a phase of 20 packets leaves on a 47 nF ``C_dl`` gives about
       5 uA with a hard switch, the whole allowance. A crosstalk figure taken over the packet alone misses it.
     - Crosstalk bench at tt, slow and fast, ``crosstalk_bridge_pct``.
     - Built: the bridge closes and opens through pre-connects (``stim_bridge``), and the crosstalk figure is
       the peak over the whole period. ``crosstalk_bridge_pct`` reads 0.98, 0.84 and 1.62 % at tt, slow and
       fast over 4 packets from an uncharged ``C_dl``.

Third review
------------

The plan as revised for S1 to S5 and B1 was given, with the requirements, to one reviewer who had no part in
it. The reviewer worked the revised parts with short ngspice runs of the kit's HV models on two isolated
sections of 150 pF with 0.4 pF and 0.6 pF to ``GND`` each, H-bridge switches of 20 um by 0.45 um, a 2 kOhm
tissue path and ideal power switches. The figures below are the reviewer's and were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - critical
     - B1 asked for slewed bridge gates. A switch conducts only near its threshold, so the transfer happens
       in a small part of the gate ramp. With 1.3 V on ``C_dl`` the tissue peak was 253 uA for a 1 ns gate
       ramp, 61 uA for 150 ns (65 uA at ss and -20 °C), 14 uA for 1.5 us and 5.9 uA for 5 us, so no gate
       ramp inside the period meets 5 uA. With 21 mV on ``C_dl`` a 1 ns gate edge still gave 25 uA, because
       the floating electrodes started away from ``VDDI``.
     - The slope of the electrode node is controlled instead of that of the gate, for example by a
       current-limited pre-connect ahead of each bridge switch. Weak keepers hold idle electrodes near
       ``VDDI`` and turn off while ``BRIDGE`` is high. The crosstalk row is judged on the project's electrode
       model, and the datasheet characterises a ``C_dl`` offset of up to 1.3 V outside sign-off.
     - Built, and covered on the model. The keepers and the pre-connects are in ``stim_bridge``. The
       crosstalk bench reads ``crosstalk_bridge_pct`` of 0.98, 0.84 and 1.62 % at tt, slow and fast, and the
       20-packet two-channel train peaks at 1.45 uA at the bridge. The offset sweep (``doc/stim_channel.rst``)
       gives 13.7 % at 0.3 V and 57.7 % at 1.3 V at tt for the bridge, because the keepers park both
       electrodes half the offset either side of ``VDDI``, and far more at reconnect. That case is outside the
       electrode model and judged by no row.
   * - T2
     - critical
     - The crosstalk window ended at bridge opening. With a 2 ns opening edge the tissue peak was 5.5 uA on
       the electrode model and 23.7 uA with 1.3 V on ``C_dl``. At reconnect with 1.3 V on ``C_dl`` it was
       49 uA for a 2 ns and 22 uA for a 10 ns switch ramp, and 0.5 to 1.1 uA on the model.
     - The peak is taken over the whole period, from isolation to the end of reconnect settling, and the
       bridge opens softly.
     - Built. The bridge opens its main switches before its pre-connects, and the crosstalk bench takes its
       peaks from isolation to the next isolation. Over 4 packets ``crosstalk_reconnect_pct`` reads 1.99,
       1.83 and 2.15 % at tt, slow and fast, but it grows by about 0.5 uA a packet and reached 10.0 uA at
       the 20th packet at tt, twice the row (``kolpak:crosstalk:long_train``).
   * - T3
     - major
     - The storage bound counted the dump current over the isolate and reconnect intervals only, although
       the sink draws 100 uA from ``C_S`` over the whole isolated window. With 150 pF at cap bcs (135 pF) the
       rule as written gave 55 pC and 0.41 V of droop, while a 150 ns bridge interval makes 72.5 pC and
       0.54 V, over the row. A larger ``C_S`` raises the share of its bottom plate in ``C_sub`` (194 pF would
       put 0.84 to 1.01 pF on the substrate alone).
     - The bound takes the sink current over the whole isolated window plus every control current. kolpak
       solves ``C_S``, ``C_sub``, ``C_P``, the ramp time and the bridge times together and prints the
       predicted isolation and crosstalk beside their rows.
     - Covered. kolpak solves ``C_S``, ``C_sub``, ``C_P`` and the ramp capacitor together
       over the whole window with the measured quiescent current, and prints the predicted isolation and
       crosstalk. ``tests/test_channel.py`` holds the window of the bound equal to the droop bench's. The
       droop bench is met at tt, slow and fast after extraction, and the droop prediction is held against it
       within 20 % (``tests/test_predict.py``). ``C_S`` is now 236 pF of MIM plates, all that MIM.gR leaves,
       plus 111 pF of HV NMOS gate capacitance, and the isolation row stays missed
       (``stim_channel:spec:isolation``).
   * - T4
     - major
     - The CI table summed to 62 minutes against 60. A lower-bound modulator deck (16 HV transmission gates,
       ideal integrators, behavioural quantizer, 4 MHz) took 32.7 s for 256 clock periods, so six records of
       8192 periods would take about 52 minutes on 2 cores against the 15 planned.
     - The planned stages sum to 57 minutes. The transistor-level modulator is timed on 2 cores before its
       records are fixed. If three corners do not fit, the records run at tt in CI and at the extreme
       corners outside CI, and the specification names that with the measurement.
     - Not built yet. ``doc/ci_budget.rst`` records the measured stages of this release, and the modulator's
       record time joins them when the modulator is built (``dsm_monitor:cell:dsm_monitor``).
   * - T5
     - major
     - The crosstalk prediction (eq. (3) of the stimulator paper, Section III-G, on the packet current,
       within 30 %) was to be held against ``crosstalk_pct``, which the bridge transfer may set instead. A
       clean design with ramps at the rule (2.5 %) and a bridge peak at the allowance (5 %) would fail the
       prediction test by a factor of 2.
     - The bench prints the packet-ramp, bridge and reconnect peaks as figures of their own. The prediction
       is held against the packet-ramp peak, and ``crosstalk_pct`` is the largest of the three.
     - Covered after extraction. The crosstalk bench prints ``crosstalk_ramp_pct``, ``crosstalk_bridge_pct``
       and ``crosstalk_reconnect_pct`` and their largest as ``crosstalk_pct``, and ``tests/test_predict.py``
       holds the prediction against ``crosstalk_ramp_pct`` alone.

The reviewer also measured the charge that a power-switch pair of a 200 um PMOS and a 40 um NMOS injects at
the isolate edge. It moved a section by 74 mV at tt, which is small against the 0.75 V of S5 and needs no
change.
