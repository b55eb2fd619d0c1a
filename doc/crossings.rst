Crossings outside CI
====================

These runs are too long or too special for CI. Each is started by a make target, and its result is recorded here
with the commit that it ran on.

Recovery from IIN = 0
---------------------

After a long time at IIN = 0 the input node sits at about 0.3 V, and at 10 nA it must charge back through the
log core. ``make crossings`` starts the whole circuit with IN held at 0.3 V in its operating point, applies
10 nA, and converts six times back to back at tt. The first good conversion is the first one from which every
fractional code stays within 0.5 LSB of the last.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Codes of conversions 1 to 6
     - First good conversion
   * - 0 C
     - 0, 0, 14, 13, 13, 13
     - third
   * - 70 C
     - 0, 14, 14, 14, 14, 14
     - second

The first good code after IIN = 0 is therefore stated as the third conversion. Source: schematic, ``signoff sim
signoff/burdenlog.toml recovery --corner tt --at temp=0,70`` on the commit that added this file.

Not run yet
-----------

The block benches at ss, 0 C and at ff, 70 C with 1.62 V, and the passives against transistors, are not run
yet and are listed in ``signoff/pending``.
