Design review findings
======================

Four reviews of the plan of the stimulator channel and the monitor modulator are recorded here. The first
review (R1 to R9) found faults by short ngspice runs of the kit's HV models. The second (S1 to S5 and B1)
found cases by reading the plan and the specification, and those whose parts exist were checked here by the
shortest run that shows them. The third (T1 to T5) worked the plan as revised for the second with short
ngspice runs of its own. The fourth (L1 to L11) read the results of the first layout of the whole channel
after extraction, and then worked the plan as revised around them. The tables hold each finding with the part
of kolpak that answers it and the test or run that covers it. A finding whose part is not built yet reads
"Not built yet" and has a row in ``signoff/pending``.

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
       to the bench's own packet current within 30 % of it on two extracted channels (3.186 % against
       3.167 % at tt).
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
       (``doc/stim_channel.rst``). Since the power switches were sized with room for the supply wiring
       (``power.wiring_mv``), the recharge row is met after extraction of the whole channel, at 7.09, 8.35 and
       6.32 mV at tt, slow and fast (``doc/stim_channel.rst``, Channel results).
   * - R4
     - major
     - With switches sized well inside the recharge rule, halving ``S_GND`` still passed, so the planted fault
       was not caught.
     - The switches are sized by the deficit rule with its static term and a stated margin.
     - Covered. ``S_GND`` takes ``power.sgnd_share`` of the deficit budget, and kolpak refuses a share with
       which an ``S_GND`` of half its width, with ``power.wiring_mv`` for the supply wiring, would still meet
       the recharge row. ``tests/test_power.py`` simulates the rendered switches at the crossing that set them,
       and the fault ``sgnd_halved_sizing_test`` fails it. After extraction the fault ``sgnd_halved`` fails
       ``spec:recharge``, which the channel meets without it, and it was caught in each CI run recorded in
       ``doc/ci_budget.rst``.
   * - R5
     - major
     - The isolation prediction used only the switches' off capacitance and missed the bottom plate of
       ``C_S`` and the buried-layer junction, so it was 28 to 40 dB off.
     - One quantity, ``C_sub``, feeds the isolation and the crosstalk predictions, with the well junctions
       computed from the drawn areas. nBuLay is drawn only under the NMOS devices.
     - Covered after extraction. nBuLay is drawn only under NMOS tubs. ``kolpak/extracted.py`` reads
       ``C_sub`` from the extracted channel, and ``kolpak/junctions.py`` computes the junction of every drawn
       well inside the guard ring with the kit's ``isolbox``; the kit's extraction rules carry no well
       junction, so the benches add it less what extraction carries on ``VDDI``. ``C_sub`` was 4.9 pF at tt
       on the extraction of commit 6f738d3 against kolpak's estimate of 3.0 pF, and is 5.5 pF at tt in this
       release (``doc/stim_channel.rst``). ``tests/test_isolation.py`` holds the prediction within 3 dB of
       the isolation bench on the extracted channel (-31.01 against -31.07 dB at tt). The row is
       missed (``stim_channel:spec:isolation``).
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
     - Not met (``kolpak:ci:budget``). ``doc/ci_budget.rst`` records the measured stages of this release.
       With every channel bench on the channel extracted with resistance, CI took 94.9 minutes on 2 cores
       (commit 58e6196, 133.7 minutes at 4822f0e), although the benches were shortened (one packet in the crosstalk benches, three loads
       in the compliance bench, the benches starting from the operating point, ``reltol`` 1e-3). See L4 and
       L10.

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
       After extraction, whose devices carry their drain and source junctions, it reads 11.4 to 14.4 uA (5.0
       to 7.7 uA with the smaller switches of the previous release), and the largest voltage across any
       device exceeds 3.6 V (``stim_channel:spec:switch_leak_excursion`` and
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
       droop bench is met at tt, slow and fast after extraction, and ``tests/test_predict.py`` holds the droop
       prediction within 20 % of the droop bench run on the schematic at slow and fast. ``C_S`` is now 236 pF of MIM plates, all that MIM.gR leaves,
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

Fourth review
-------------

The whole channel was laid out, extracted with resistance and signed off with every row after extraction
(Channel results in ``doc/stim_channel.rst``). L1 to L5 were read from those results and from the two-core CI
run in ``doc/ci_budget.rst``, and their figures come from the runs named there. The plan was then revised
around budgets of the isolated window, the storage and the coupling to the substrate, and an independent
review worked the revision by hand and with short ngspice runs of the kit's models (L6 to L11). The figures
of L6 to L11 are the review's and were not run again in this repository. The lean channel that answers these
findings is not built yet, so nearly every row reads "Not built yet".

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - critical
     - The first layout's window of 1161 ns at 127.8 uA needed 327 pF of ``C_S``. The kit's limit on MIM
       area (MIM.gR, 174800 um2 a chip, which sign-off runs) left room for 236 pF of plates, so the rest was
       drawn as HV NMOS gate capacitance in a tub of its own, whose junction added 1.5 pF to ``C_sub``. After
       extraction ``C_sub`` came to 4.9 to 5.5 pF, 3.0 pF of it well junctions, and the isolation bench read
       -30.3 dB against -40 dB.
     - A coupling budget of 1.33 pF, part by part: 1.00 pF for the bottom plates of ``C_S`` and the wiring of
       ``GNDI``, 0.15 pF for the wells on ``VDDI``, 0.10 pF for the power section when off and 0.08 pF for the
       wiring of the other isolated nets. No part may push the total past 1.40 pF. ``C_S`` is drawn in MIM
       plates alone over one continuous Metal5 bottom plate on ``GNDI``, so that the plates' edges count once,
       and the isolated circuits sit in at most 3000 um2 of wells on ``VDDI``.
     - Not built yet (``kolpak:budget:coupling``, ``kolpak:layout:mim_storage``). ``kolpak predict`` prints
       the extracted ``C_sub`` by rail with no budget beside it. The isolation bench runs at tt, slow and fast
       after extraction and misses its row (``stim_channel:spec:isolation``).
   * - L2
     - major
     - The steering gate stayed at the ramp's upper clamp, 2.2 V above ``GNDI``, for the whole flat top. With
       1.5 V across the electrode the steering device dropped 0.38 V as a follower and squeezed the cascode,
       so compliance read 5.29, 7.37 and 2.71 % at tt, slow and fast after extraction against 2 %. The fall
       from that clamp back to the transfer window made most of the 466 ns ramp tail.
     - The gate moves at the ramp rule's slope only inside the transfer window, and during the flat top it is
       driven to a level at which the steering device is a switch. The tail is the ramp time plus the
       slope-limited fast segment (L8).
     - Not built yet (``kolpak:ramp:two_speed``). ``stim_ramp`` moves ``STEER`` at one slope between its
       clamps. The compliance bench runs at tt, slow and fast after extraction and misses its row
       (``stim_channel:spec:compliance``), and the ramp probe measures the tail at 20 crossings.
   * - L3
     - major
     - The power switches reconnected within about 1 ns while 1.5 pF node capacitors and the keepers held
       each open electrode to its ``VDDI``, so the offset that ``C_dl`` leaves between two sections crossed
       the tissue path at 0.42 uA per mV. On the schematic at tt, outside CI, that made 10 % of the packet at
       the 20th packet of a two-channel train and 129 % with 0.3 V on ``C_dl``. The sign-off crosstalk bench
       starts from an uncharged ``C_dl`` and does not see it.
     - The crosstalk bench gets an offset case, with both channels' ``C_dl`` charged to what a 200 us phase
       leaves (0.14 V), held by the project's row at 5 %. The soft connect is sized from ``C_P``, and the
       reconnect from the capacitance between each electrode and its own rails (L7).
     - Not built yet (``kolpak:crosstalk:offset``). The growth over a train is
       ``kolpak:crosstalk:long_train``. ``studies/channel_trains.py`` sweeps an offset on A's ``C_dl`` at tt
       on the schematic outside CI, and no row judges that sweep.
   * - L4
     - major
     - On the extracted channel ngspice stopped with "Timestep too small" at largest steps above 1 ns, and the
       benches needed gear and a 1 TOhm shunt on every node, because the power section's wells floated
       between the selection pairs' thresholds on nA of bias. The train's 43 runs took 89.4 minutes of run
       time on two cores, and CI took 133.7 minutes on 2 cores, past the 120 minutes after which a run does
       not land.
     - Every bench of the extracted channel runs through at a largest step of 5 ns at every corner and
       mismatch sample. A node that only a simulator option makes solvable is mended in the circuit.
     - Not built yet (``kolpak:bench:largest_step``). Every bench steps at most 1 ns (``kolpak/render.py``),
       with gear and the shunt. The CI time is L10.
   * - L5
     - major
     - After extraction the excursion bench read 11.4 to 14.4 uA from the isolated into the global rails,
       against 0.24 to 0.31 uA on the schematic, and the bridge's slew-limiting devices saw 3.91 V at tt and
       4.21 V at fast, 25 to 100 ns after an isolation edge.
     - The overstress is removed by stacking the drivers or by slower edges, and the leak is traced (L9).
     - Not built yet. The excursion bench prints ``device_v_max`` and ``switch_leak_ua`` at tt, slow and fast
       after extraction, and both rows are missed (``stim_channel:spec:device_voltage``,
       ``stim_channel:spec:switch_leak_excursion``). The split of the leak is ``kolpak:excursion:conduction``.
   * - L6
     - critical
     - The revised window budget did not close under its own rules. Its lines other than the ramp took 665 of
       700 ns, which left 35 ns for a ramp that the rule sets at 54 ns or more, because ``k`` cannot be below
       1, and a 50 ns connect against a 0.43 V offset gave 5.8 uA against 5 uA. Solved together with the
       storage and the coupling, the window landed at 912 ns, 230 pF of ``C_S`` and 1.64 pF of ``C_sub``,
       -39.5 dB, a miss. The stated floor counted the packet's charge instead of the window's and left out
       the margin.
     - Each line of the window is written from its rule at the budget's own ``C_P`` of 0.67 pF: isolate
       30 ns, bridge on 40 ns, the packet's 500 ns plus a 60 ns ramp, the steering gate's 30 ns fast segment
       in the tail, bridge off 40 ns and reconnect 10 ns, within 710 ns at no more than 103 uA. The offset
       case is the end of a 200 us phase (0.14 V), and 0 to 1.3 V is characterised outside sign-off. The floor
       is the charge of the shortest window, which leaves about 3 dB of margin at best.
     - Not built yet (``kolpak:budget:window``). kolpak solves ``C_S``, ``C_sub``, ``C_P`` and the ramp
       capacitor to a fixed point (T3), but holds no budget of window lines to print beside the values it
       reaches.
   * - L7
     - major
     - The reconnect was sized against ``C_P``. At reconnect each section is pulled onto the supply by its
       own switches, though, so the tissue path carries only the charge of what ties each open electrode to
       its own rails. In a reduced deck of the review (two sections, 0.43 V of offset, rails moved over 50 ns)
       the tissue peak was 0.86, 4.3 and 12.9 uA with 0.1, 0.5 and 1.5 pF on each electrode node, whatever
       ``C_sub`` from 0.5 to 5 pF.
     - The reconnect's slope is set from the capacitance between each electrode and its own rails, budgeted
       at 0.1 pF a node. The bridge's node capacitors are shrunk, and the gate-charge steps that they were
       added for are checked again.
     - Not built yet (``kolpak:power:soft_reconnect``), and judged by the offset case
       (``kolpak:crosstalk:offset``). The crosstalk bench prints ``crosstalk_reconnect_pct`` from an uncharged
       ``C_dl`` only.
   * - L8
     - major
     - Moving the steering gate quickly outside the transfer window swings the sink's common node by about
       1.4 V (0.6 V at the top of the window, 2.0 V with the gate fully on and 0.2 V of load). In the review's
       runs a 3 ns segment gave tissue peaks of 6.2 to 16.8 uA, against 2.4 to 3.0 uA for the ramp alone, and
       a 30 ns segment 2.4 to 3.8 uA.
     - The fast segments are slope-limited as well, to about 30 ns, and the falling one is counted in the
       tail and so in the window.
     - Not built yet (``kolpak:ramp:two_speed``). The crosstalk bench's ``crosstalk_ramp_pct`` and the ramp
       probe read the single-slope ramp of ``stim_ramp``.
   * - L9
     - major
     - The revision put the excursion leak down to drain and source junctions that the schematic's devices
       lacked. But the kit's HV models compute default junction areas when none are given, the static sweep
       of the extracted channel read 0.039 to 0.060 uA at 0.75 V, and the excursion figure changed only
       1.26 times between the fast corner at -20 °C and the slow one at 85 °C, where a forward-biased junction
       changes about 190 times. The current is most likely displacement current through the extracted
       ``C_sub`` while the rails move.
     - The excursion bench records the leak against the slope of the rails and separates ``C_sub*dV/dt`` from
       the conduction left once the rails settle. The row judges the conduction.
     - Not built yet (``kolpak:excursion:conduction``). The excursion bench takes the largest current out of
       either isolated side over the settled packets, without that split, and its row is missed
       (``stim_channel:spec:switch_leak_excursion``).
   * - L10
     - major
     - At a 5 ns step the train's 43 runs alone would take 36 to 40 minutes on 2 cores against the channel's
       30-minute line, nine runs of two channels add about 11 and the modulator's two records at tt about 18,
       so the stages came to at least 65 minutes against 60.
     - The lean channel's benches are timed on 2 cores before the stage table is fixed, and the 40 mismatch
       samples run the one-packet train. The offset case and the modulator's records may run at fewer corners
       in CI and the rest outside CI, with the specification changed on that measurement.
     - Not met (``kolpak:ci:budget``). The sign-off train already runs one packet a phase
       (``pulse.train_packets``). ``doc/ci_budget.rst`` records the stages of the two-core runs of commits
       4822f0e and 58e6196, 133.7 and 94.9 minutes in all.
   * - L11
     - minor
     - The revised budget capped each rail at 60 % of ``C_sub``, which its own line for the plates broke
       (70 %), and reached 1.2 kOhm for the one-sided case by adding magnitudes. Worked with phases it is
       1.08 kOhm, so the -40 dB row allows 1.47 pF on one rail and 1.59 pF shared evenly. The 25 ns isolate
       interval was also shorter than the 21 to 28 ns that ``S_VDDH`` at 310 um took to turn off.
     - The cap is dropped and the allowances are restated with phases. The isolate interval is 30 ns, or what
       is measured at the lean size.
     - Not built yet (``kolpak:budget:coupling``, ``kolpak:budget:window``), and ``pulse.isolate_ns`` is still
       25 ns. kolpak's isolation estimate works with complex terminations and caps no rail's share, and
       ``tests/test_isolation.py`` holds it against a divider of complex admittances worked in the test
       (``test_whole_c_sub_is_a_divider_against_both_terminations``,
       ``test_parts_against_two_rails_joined_by_c_s``).
