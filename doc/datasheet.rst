Datasheet
=========

This page holds the physical data of the drawn blocks and their place in the slice. The electrical figures, each marked schematic, model or extracted with the run that made it, are in the README's results table.

Pulse receiver layout
---------------------

The pulse receiver is the only drawn block. ``layout/pulse_receiver.py`` places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos and rppd) with KLayout and draws the wiring, contacts, taps, guard ring and pins itself, and ``make layout`` writes ``build/gds/pulse_receiver.gds``. Each nmos and pmos pair that shares a gate and a drain is drawn as one column: the nmos below a 2.4 um channel, the pmos above it, their gates on common poly fingers and their drains on common metal1 through the channel. Three metal2 tracks in the channel join the columns. The input inverter's six fingers lie side by side in one orientation, and the latch's keeper and regenerating columns lie next to each other in the same orientation.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Size, guard ring included
     - 26.4 x 24.8 um (652.7 um2)
   * - Columns, left to right
     - feedback resistor, input inverter, diode loads, set and reset drive, keeper, regenerating side, output buffer
   * - Feedback resistor
     - four rppd pieces of 0.5 x 9.5 um in series, 38 um in all
   * - Degeneration resistors
     - reset rppd below the reset nmos, set rppd above the vdd rail outside the n-well
   * - Taps
     - p+ vss rail below the nmos, n+ vdd rail above the pmos, p+ guard ring around the block
   * - Pins
     - ``input`` and ``output`` on metal2, ``vdd`` and ``vss`` on metal1
   * - Wiring capacitance from extraction (``parasitics = "c"``), run ``signoff`` of ``signoff/rx.toml``
     - 31.0 fF

.. image:: img/pulse_receiver_layout.png
   :alt: drawn pulse receiver

``make layout-plot`` renders the figure from the GDS.

Floorplan at the RX pad
-----------------------

Each receiver sits beside its pad, with its termination and the termination's bias decoupling on the other side of the pad, so that the pad node is short and the receiver's input inverter and the termination's replica lie within a few tens of micrometres. The wires between the blocks are not drawn. Their lengths below are estimates at 0.2 fF/um of metal3 with its neighbours, and the two receiver output routes are in ``blocks/slice.sp`` as wire loads.

.. list-table::
   :header-rows: 1

   * - Wire
     - Length, layer
     - Capacitance
     - In the lane deck
   * - RX pad to receiver input
     - 30 um, metal3
     - 6 fF
     - no, 3 % of the channel model's 200 fF of pad capacitance
   * - RX pad to termination
     - 30 um, metal3
     - 6 fF
     - no, as above
   * - Data receiver output to the sampler
     - 20 um, metal3
     - 4 fF
     - yes, ``xdata_route``
   * - Clock receiver output to the delay line
     - 20 um, metal3
     - 4 fF
     - yes, ``xclock_route``
