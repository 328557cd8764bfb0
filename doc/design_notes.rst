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

2 Sampler
=========

**C_s error at period 81.** The sampler settling testbench read 0.196 mV at
ss_cold and 0.098 mV at tt against the 0.1 mV target, alike after a VREF and a
V015 frame, although the bottom plate was within 40 uV at 799.9 ns. When the
X reset gate opens at period 80 its channel charge kicks X by about -0.3 mV
and the bottom plate by about -0.7 mV, and through the 10 kOhm source the
kick decays in 6 to 10 ns, so it is still there at period 81. Half-size
dummies on X, closed one and two inverter delays after the gate opens, took
it to 0.06 mV at tt. The rest came from the kick on VB, which reaches X
through the comparator's input pair, and the same dummies on VB leave 0.013
to 0.037 mV over the three corners. The compensation depends on the corner
(slightly short at ss_cold, slightly over at ff_hot).

**Solver noise on X.** The X residue read 1 to 4 uV at reltol=1e-5 from
solver noise alone. The sampler testbench runs at reltol=1e-6, where it reads
at most 1.8 uV.

3 Reference divider
===================

**Divider mismatch.** A 30-sample mismatch run of ref_match at tt with
1.41 um segments gave a sigma of 0.295 LSB at 0.30 V (3 sigma 0.85 LSB,
against 1.0 LSB). Segments of res_high_po_2p85 of the same resistance halve
it to 0.146 LSB sigma (3 sigma 0.42 LSB). The divider draws 9.99 uA at tt,
9.07 uA at ss_cold and 11.0 uA at ff_hot.
