CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. It does not in this release. Since the whole channel
is laid out, sign-off simulates every channel bench on the channel extracted with resistance, and one run of a
bench takes two to five times as long as on the schematic. The figures below come from two runs of ``.ci/run``
on clean clones of commit 6f738d3 beside ``../shared``, with ``CI=true`` and an empty ``HOME``, started together
on this project's 8-core machine: one under ``taskset -c 0,1`` (two cores) and one under ``taskset -c 2-7``
(six cores). Stage times are read from the times of the files each stage writes and from signoff's own times.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - minutes on 2 cores
     - minutes on 6 cores
   * - install
     - ``apt-get`` and ``pip install -e '.[test]'``
     - 0.2
     - 0.2
   * - build
     - ``make`` from an empty ``build/``: sizing with its probes, render, Magic for the five cells,
       ``signoff extract`` of the channel with resistance (2.7 minutes), the benches with the channel's well
       junction, predictions
     - 11.3
     - 6.3
   * - pytest
     - ``python3 -m pytest -q``, 974 tests and two listed misses; the crosstalk and isolation prediction tests
       run their benches on the extracted channel, about 6 minutes of it for the two-channel crosstalk deck
     - 12.6
     - 12.6
   * - sign-off
     - ``signoff run signoff/stim_channel.toml`` (drc, lvs, pex 2.9, spec, faults)
     - more than 50, stopped
     - 58.4 (spec 35.2, faults 19.0)
   * - whole run
     - ``bash .ci/run``
     - more than 74, stopped
     - 73.5

The six-core run ended in ``SIGNOFF FAIL``: the fault ``storage_quartered`` was not caught, because under it the
droop bench at fast stalled on the bench's IREF source, so ``spec:droop`` erred there instead of failing, while
it failed at tt and slow (1.63 and 1.70 V). That fault is now an open row of ``signoff/pending``, and a rerun of
the faults alone on the same clone with that pending list is recorded in the closing note of this release. The
two-core run was stopped at 74 minutes, in the spec stage, 50 minutes after it began: the train's 43 runs had
taken 65.1 minutes of run time (1.71 minutes the longest), and the crosstalk and excursion benches and the
faults had not run. On six cores they took most of the stage: one crosstalk or excursion run of the two
extracted channels took 8 to more than 10 minutes, against 20 minutes of ``minutes``.

What was shortened for the budget, each with the run time that set it:

* The channel benches start enabled and sampling from the operating point, with the first hold at 500 ns,
  instead of enabling the sink at 100 ns and waiting ``pulse.first_settle_ns`` (4 us). The packet bench on the
  extracted channel went from 2 min 21 s to 1 min 24 s at tt in runs outside signoff, with 100.31 uA either
  way. The sink's own first settling stays in the ``sink_packet`` bench.
* The crosstalk and excursion benches run one packet of each channel, not four. One packet of two extracted
  channels took 4 min 40 s of one core at tt, while a four-packet run had simulated 2.05 of its 6.5 us after
  about 25 minutes, both outside signoff.
* The compliance bench runs three loads (0.1, 0.8 and 1.5 V across the electrode), not eight. Over eight loads
  on the extracted channel at slow the current fell steadily towards the top of the range.
* Every run uses ngspice's KLU solver (``[spice] options``), which ran the packet bench of the extracted channel
  in 2 min 21 s against more than 5 minutes with the default solver. The benches of two channels and the
  isolation bench set the sparse solver again, because with KLU ngspice found no operating point for them.
* ``reltol`` stays at 1e-4. At 1e-3 the train ran in 56 s instead of 97 s, but the extracted channel stalled
  with "Timestep too small" at its first isolation edge in three benches at tt.

The 40 mismatch samples of the one-packet train are the largest part of the spec stage: the 43 runs of the
train took 65.1 minutes of run time in the two-core run, about 33 minutes of the stage.
The two faults that fail a spec row (``storage_quartered``, ``sgnd_halved``) each rebuild the layout, extract it
again and run the droop bench at three corners. No further shortening within the plan's rules reaches 60
minutes on two cores: the locked rows need all three corners and 40 samples after extraction.

Bench time limits
-----------------

Each bench's ``minutes`` in ``signoff/stim_channel.toml`` was raised for the extracted channel, from runs outside
signoff and a six-core run, before the two runs above.

.. list-table::
   :header-rows: 1

   * - bench
     - longest run on two cores, minutes
     - minutes
   * - ``packet``
     - 1.55
     - 8
   * - ``compliance``
     - 2.42
     - 10
   * - ``droop``
     - 2.77
     - 10
   * - ``train``
     - 1.71
     - 6
   * - ``crosstalk``, ``excursion``
     - not reached; 8 to more than 10 on six cores
     - 20
   * - ``isolation``
     - not reached; more than 6 at fast on six cores, where it was cut off
     - 6
   * - ``sink_packet``, ``sink_headroom``, ``switch_leak``
     - not reached
     - 6, 1 and 5

The isolation bench at fast ran past its 6 minutes on six cores, so its limit is too short; it was not raised
after that run.
