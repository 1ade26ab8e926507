Carry chain delay
-----------------

The ``rca4_carry`` bench ripples a carry from SUB, the first carry in,
through the four FA18 cells of the block's chain to CO3, with every stage
propagating and the chain driven and loaded as in the block (``doc/cells.rst``,
section "The carry chain bench"). The figures below are from ``signoff sim
signoff/hvadders.toml rca4_carry`` at each corner on the extracted netlists,
run Q1 of that section, without the block's routing.

.. list-table:: First carry in to carry out, simulated (run Q1)
   :header-rows: 1

   * - Edge of CO3
     - typ (ps)
     - slow (ps)
   * - rise, ``carry_rise_ps``
     - 1162.6
     - 1915.6
   * - fall, ``carry_fall_ps``
     - 701.4
     - 1152.9

OpenSTA's delay of the same path, derated as FA18's Liberty states, will be
set beside these once the routed block is available.
