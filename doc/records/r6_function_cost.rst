Function testbench cost
=======================

Made by ``signoff sim signoff/snowlark.toml function --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1

   * - where
     - points
     - gain_db
   * - tt
     - 14619
     - 16.901

The same deck run again alone by ngspice took 96.90 s of user CPU, 97.16 s wall.
