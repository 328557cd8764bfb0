.. ----------------------------------------------------------------------------
.. design_notes.rst  failures met while building, with cause and fix
.. ----------------------------------------------------------------------------

=======================
pyramp-adc design notes
=======================

1 Whole-converter testbench
===========================

Each note below gives a failure met while bringing up the converter, its
cause and its fix.

**Codes compared as unequal to themselves.** The adc testbench reported a
rail error for a frame that read 1023 with over set. The code is read with
``meas find ... at=``, which interpolates between time points and returned
1023 less 1e-13. Codes and the trim are now rounded to whole numbers before
they are compared.

**Comparisons lost in the control script.** A ``let`` holding ``a > b`` wrote
a file named after ``b`` and left the vector undefined, because ngspice reads
``>`` and ``<`` in a control line as redirection. The testbench uses ``gt``,
``lt``, ``ne`` and ``eq``.

**Controller library without a name.** ``ngspice vlnggen`` names the library
after a source ending in ``.v``, and with SystemVerilog sources alone it
wrote ``.so``. The Makefile renames it to ``build/ctrl/pyramp_ctrl.so``.
