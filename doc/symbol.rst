HATBA schematic symbol
======================

The whole amplifier, cell hatba, is drawn for xschem as xschem/hatba.sym. You place it in your own schematic after adding the xschem folder of your HATBA checkout to the library path in your xschemrc (``append XSCHEM_LIBRARY_PATH :/path/to/hatba/xschem``). The pins are placed as follows, and the Pins section of the HATBA datasheet describes each of them.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Side
     - Pins
     - Direction
   * - Left
     - ``inp``, ``inn``, ``vocm``, ``ibias``, ``en``, ``lp``
     - input
   * - Right
     - ``outp``, ``outn``
     - output
   * - Top
     - ``vdd``
     - inout
   * - Bottom
     - ``vss``
     - inout

When you netlist for SPICE, xschem writes the instance with its nets in the order of the ``.subckt hatba`` line and, in place of a subcircuit of its own, a single ``.include`` of cells/hatba.spice. The path of that file is made absolute from where the symbol is found, so the symbol must stay in xschem/ beside cells/. A copy moved elsewhere includes a file that does not exist, and xschem then falls back to the order of the pins in the symbol file.

Note that cells/hatba.spice contains only hatba, whose one instance is hatba_core. Your testbench must also include cells/hatba_core.spice, the six block cells it instantiates (hatba_bias, hatba_input_pair, hatba_gain_stage, hatba_follower, hatba_cmfb and hatba_feedback, each in cells/ under its own name) and the kit's device models.
