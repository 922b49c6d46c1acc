CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. The figures below come from one run of ``.ci/run`` on
a clean clone of commit e169105 beside ``../shared``, with ``CI=true``, an empty ``HOME`` and ``taskset -c 0,1``
on this project's 8-core machine, so only two cores were used. The whole run took 36.6 minutes and exited 0.
Stage times are read from the times of the files each stage writes, each bench's from the times of its deck and
its log.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - minutes on 2 cores
   * - install
     - ``apt-get`` and ``pip install -e '.[test]'``
     - 0.2
   * - build
     - ``make`` from an empty ``build/``: device tables, 45 sink probes, 15 bridge probes, twice 20 ramp probes,
       3 ``C_sub`` probes, render, Magic, ``signoff extract`` of the sink, the benches with the sink's coupling,
       predictions
     - 7.4
   * - pytest
     - ``python3 -m pytest -q``, 692 tests and one listed miss, with the droop, train, crosstalk and isolation
       runs of the prediction tests
     - 2.6
   * - sign-off
     - ``signoff run signoff/stim_channel.toml`` (drc 0.2, lvs 0.2, pex 0.5, spec 20.8, faults 5.6)
     - 26.3
   * - whole run
     - ``bash .ci/run``
     - 36.6

The spec stage runs ten benches at three corners and the train at 40 mismatch samples. The 43 runs of the train
took 16.8 minutes of run time, about 8.4 minutes of the stage on two cores, with one packet a phase. At 8
packets a phase one run took 160 s on one core of an idle machine, so the 40 samples alone would take about 53
minutes on two cores, and at 2 packets the 43 runs took 53 minutes of run time on the 8-core machine under load,
about 26 minutes on two. That is why the sign-off train is one packet a phase (``specs/stim_channel.toml``); the
longer trains are run outside CI and recorded in ``doc/stim_channel.rst``.

Bench time limits
-----------------

Each bench's ``minutes`` in ``signoff/stim_channel.toml`` is at least three times its longest run in the timed
run above, where two runs shared the two cores.

.. list-table::
   :header-rows: 1

   * - bench
     - longest run, minutes
     - minutes
   * - ``sink_packet``
     - 1.25
     - 6
   * - ``sink_headroom``
     - 0.02
     - 1
   * - ``packet``
     - 0.54
     - 5
   * - ``compliance``
     - 1.71
     - 10
   * - ``droop``
     - 0.78
     - 5
   * - ``switch_leak``
     - 0.07
     - 5
   * - ``train``
     - 0.53
     - 10
   * - ``crosstalk``
     - 2.07
     - 9
   * - ``excursion``
     - 2.16
     - 9
   * - ``isolation``
     - 0.06
     - 1

The channel is still judged on its schematic. Extraction of the whole channel with resistance will slow every
channel bench, so this table is measured again once the channel is laid out.
