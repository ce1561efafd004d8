Stage floor plan
================

The delay stage is drawn as four horizontal bands that share one supply pitch. The 16 delay cells
(15 taps and the dummy) form the top row at about 2.3 um a cell, so the row is about 37 um long and
the four copies of the stage abut along the line. mux16 lies under the cell row with its 16 leaves
in tap order, so every tap wire runs straight down by the same length and each group of four leaves
sits under its own four taps. The root gates lie at the middle of the mux, with the restoring outputs
routed to equal length. The stage register lies under the mux as two rows of latches with clk and
ckb running between them, and the fine section lies under the register as one row of 33 columns
(the driver, 31 capacitor units and the vernier unit).

Wire estimates
--------------

Every node of the stage carries a capacitor to ground that stands for the wire of this floor plan.
The capacitance per length is the correlated figure of the sky130hd platform of
OpenROAD-flow-scripts (``platforms/sky130hd/setRC.tcl``): 0.17 fF/um on met1, 0.15 fF/um on li1.
Gates and diffusion are in the device models and are not counted here.

.. list-table::
   :header-rows: 1

   * - Node
     - File
     - Route
     - Length
     - Estimate
   * - stage input (t0)
     - stage.spice
     - down to leaf 0 and across to cell 1
     - 13 um
     - 2 fF
   * - taps t1 to t15
     - stage.spice
     - down to the leaf and across to the next cell
     - 12 um
     - 2 fF
   * - cell inner node
     - dcell.spice
     - first inverter's drains to the second's gates, li1
     - 2 um
     - 0.3 fF
   * - group nodes g0 to g3
     - mux16.spice
     - along four leaves to the restoring inverter
     - 14 um
     - 2.5 fF
   * - restoring outputs r0 to r3
     - mux16.spice
     - to the root, equal length
     - 14 um
     - 2.5 fF
   * - decoded leaf gate lines
     - mux16.spice
     - inside the leaf
     - 3 um
     - 0.5 fF
   * - mux output (mout)
     - mux16.spice, stage.spice
     - root to the pin, to the fine driver and to the register clock inverter
     - 25 um
     - 1 + 3.4 fF
   * - select lines ea, fa, eb, fb
     - stage.spice
     - register across the four groups
     - 40 um
     - 6.5 fF
   * - clk
     - stage.spice
     - along both latch rows
     - 45 um
     - 8 fF
   * - ckb
     - stagereg.spice
     - along both latch rows
     - 45 um
     - 8 fF
   * - fine bits at the stage
     - stage.spice
     - register to the fine row
     - 10 um
     - 1.7 fF
   * - fine bit lines f and fb
     - fine.spice
     - along the bit's own units at 1.2 um and 2 um from the complement
     - 3 to 21 um
     - 0.6 to 3.6 fF
   * - fine output
     - fine.spice
     - along the capacitor row with a contact stub to each column
     - 40 um
     - 8.5 fF

The wires between stages (the stage output to the next stage and to its phase buffer, and the code
bits) are in line.spice at 3 fF each.

Shared diffusion
----------------

Two groups of devices are netlisted with half the drain junction on a shared output and must be
drawn as pairs that share it:

- mux16's root gates, xno0 with xno1, xno2 with xno3, xpo0 with xpo1 and xpo2 with xpo3, on out;
- fine's switches, xsn0 with xsnv and xsp0 with xspv, and the units of each larger bit two by two,
  on the fine output.

Every other device carries its full junction.

Sizes for the drawn loads
-------------------------

The estimates above slowed the stage at ss, and these sizes carry them (doc/failures.rst gives the
attempts, and each device's comment its reason):

- dcell: every device 1.5 times wider (0.65/1.95 inner, 1.3/3.9 outer), for the 2 fF taps;
- mux16: leaves at 0.84/1.68 and restoring inverters at 1.95/5.85, for the 2.5 fF group and restoring
  wires;
- fine: the output driver at 2.4/7.2, for the 8.5 fF row, so that the fine node still swings past 90 %
  at fine 31, 600 MHz and 40 % duty at ss;
- the register's clock: the clk inverter at 1.5/4.5 and the ckb inverter at 2.25/4.5, for 8 fF of clk
  and ckb wire each, so that a band crossing's down step at ss ends its select change before the new
  tap's fall.

Every widened device carries the diffusion of its own width (area 0.29 w, perimeter 2 w + 0.58), as an
unshared contact row draws it.
