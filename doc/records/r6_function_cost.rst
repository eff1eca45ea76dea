Function testbench cost
=======================

Made by ``signoff sim signoff/snowlark.toml function --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - points
     - gain_db
   * - tt
     - 24811
     - 16.948

The same deck run again alone by ngspice took 115.74 s of user CPU, 115.98 s wall.
