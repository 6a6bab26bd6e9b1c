Recorded runs
=============

Runs that stay outside CI are recorded here with the command that made them.
All are on the schematic.

cf_opamp asleep at the fast corner
----------------------------------

``make sleep-branches`` (``signoff sim signoff/cruisefilter.toml opamp_sleep
--corner fast``): ff, 1.26 V, 85 C, en low, cmrst high, the 10 uA reference
source still connected. The current is read from a transient, since a failed
operating point would silently become a transient one.

.. list-table::
   :header-rows: 1

   * - Branch from vdd
     - Current (uA)
   * - whole op-amp, vdd plus iref
     - 0.114
   * - PMOS header (feeds the tail and the output sources)
     - 0.109
   * - first-stage tail
     - 0.062
   * - output source, each side
     - 0.022
   * - CMFB tails, each
     - 0.0012
   * - gate clamps (pbias, cmpm, pgate2)
     - 0.0015, 0.0001, 0.0006
   * - enable inverter
     - 0.0007
   * - iref pin
     - 0.0003

The op-amp stays under its 0.2 uA share. The header leaks enough that its
rail sits near vdd, so the tail and the output sources set the figure.

Crossings of process, supply and temperature
--------------------------------------------

The decks of four short benches, as ``signoff sim`` writes them at tt, were
run once more in plain ngspice with the model corners, supply and
temperature changed by hand. Each crossing ran its own trim search at 27 C
and 1.2 V. Every row held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - pm_dm (deg)
     - pm_cm (deg)
     - recover (us)
     - f3db (MHz)
     - HD3 (dBc)
   * - ff, bcs passives, 1.14 V, 85 C
     - 7
     - 54.5
     - 65.9
     - 0.10
     - 1.940
     - -94.8
   * - ss, bcs passives, 1.14 V, -20 C
     - 7
     - 54.7
     - 64.0
     - 0.20
     - 1.976
     - -102.0
   * - ff, wcs passives, 1.26 V, 85 C
     - 0
     - 67.7
     - 66.8
     - 0.25
     - 2.039
     - -94.6
   * - ss, wcs passives, 1.14 V, 85 C
     - 0
     - 66.1
     - 67.1
     - 0.18
     - 2.039
     - -94.6
   * - tt, 1.14 V, -20 C
     - 3
     - 63.0
     - 65.0
     - 0.16
     - 2.019
     - -101.3
   * - ff, bcs passives, 1.26 V, -20 C
     - 7
     - 56.8
     - 63.7
     - 0.12
     - 1.977
     - -103.1

The trim code follows the passives, and the fast passives need the top code,
so the trim has no spare step at that end.
