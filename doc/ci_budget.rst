CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. Each stage below was timed under ``taskset -c 0,1``
on this project's 8-core machine, so only two cores were used. The figures come from one run of ``.ci/run`` on a
clean clone with an empty ``HOME`` (``/usr/bin/time`` around the whole script, 120 s) and from separate runs of
each stage in such a clone.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - minutes on 2 cores
   * - install
     - ``pip install`` of numpy, scipy, sympy, jinja2 and pytest into an empty virtual environment
     - 0.2
   * - build
     - ``make`` from an empty ``build/`` (45 probe runs, 45 device tables, render, Magic)
     - 0.6
   * - pytest
     - ``python3 -m pytest -q``
     - 0.1
   * - sign-off
     - ``signoff run signoff/stim_channel.toml`` (spec 71 s, drc 9 s, pex 4 s, faults 3 s)
     - 1.5
   * - whole run
     - ``bash .ci/run`` with the Python packages already installed
     - 2.0

The sign-off stage is dominated by the ``sink_packet`` bench. Each of its runs takes two transients of the
extracted sink with resistance at ``reltol=1e-4`` and about 0.6 minutes on one core, and its three corners share
the two cores.
``sink_headroom`` is one operating point a corner and takes about a second.

Bench time limits
-----------------

Each bench's ``minutes`` in ``signoff/stim_channel.toml`` is at least three times the longest run measured above.

.. list-table::
   :header-rows: 1

   * - bench
     - longest run measured
     - minutes
   * - ``sink_packet``
     - 0.62
     - 2
   * - ``sink_headroom``
     - 0.02
     - 1
