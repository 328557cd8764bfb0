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

**C_s error at period 81.** The sampler settling testbench (``signoff sim
signoff/pyramp_adc.toml sampler_settle``, schematic) read 0.196 mV at
ss_cold and 0.098 mV at tt against the 0.1 mV target, alike after a VREF and a
V015 frame, although the bottom plate was within 40 uV at 799.9 ns. When the
X reset gate opens at period 80 its channel charge kicks X by about -0.3 mV
and the bottom plate by about -0.7 mV, and through the 10 kOhm source the
kick decays in 6 to 10 ns, so it is still there at period 81. Half-size
dummies on X, closed one and two inverter delays after the gate opens, took
it to 0.06 mV at tt. The rest came from the kick on VB, which reaches X
through the comparator's input pair, and the same dummies on VB leave 0.013
to 0.037 mV over the three corners (``signoff run signoff/pyramp_adc.toml``,
2026-12-25, schematic). The compensation depends on the corner
(slightly short at ss_cold, slightly over at ff_hot).

**Solver noise on X.** The X residue read 1 to 4 uV at reltol=1e-5 from
solver noise alone. The sampler testbench runs at reltol=1e-6, where it reads
at most 1.6 uV (ss_cold, ``signoff run signoff/pyramp_adc.toml``, 2026-12-25,
schematic).

3 Reference divider
===================

**Divider mismatch.** A 30-sample mismatch run of ref_match at tt with
1.41 um segments (``signoff sim signoff/pyramp_adc.toml ref_match``,
schematic) gave a sigma of 0.295 LSB at 0.30 V (3 sigma 0.85 LSB, against
1.0 LSB). Segments of res_high_po_2p85 of the same resistance take it to
3 sigma 0.42 LSB (``signoff run signoff/pyramp_adc.toml``, 2026-12-25,
schematic). In that run the VREF pin carries 9.97 uA at tt, 9.04 uA at
ss_cold and 10.99 uA at ff_hot (adc testbench, ``vref_ua``).

4 Ramp source
=============

**Start-up near the limit.** The bias node carries the gates of every mirror
unit, and the NMOS sinks of the S reference, the amplifier and IBCMP hung on a
feed of a quarter of the bias through long 1/4 um units. The feed now carries
32 units (0.125 uA) into 0.5/2 um units, which charge within 1 us, and the
mirror unit is 6/6 um, so that it saturates well inside the 0.2 V across it.
ramp_startup then reads 15.8 us at tt, 15.4 us at ss_cold and 18.1 us at
ff_hot against 20 us (``signoff sim signoff/pyramp_adc.toml ramp_startup``,
each corner, schematic).

**Ringing in the start-up testbench.** With the hold source straight on the
cascode drain, the ramp current rang by 0.2% between time steps, which the
0.1% settling test read as late settling. The testbench now holds RAMP at
0.5 V through 1 kOhm against C_ramp (11.7 pF), as the reset switch and the
capacitor load it in the converter.

**Ramp residue read at the wrong time.** The adc testbench first read the
ramp at period 81.5 of the frame after the VDDA frame and of the frame after a
0.60 V frame, and found 0.26 mV at tt and 0.37 mV at ff_hot against 0.2 mV
(``signoff sim signoff/pyramp_adc.toml adc`` with that reading, schematic).
The ramp itself had settled: written out at tt by a copy of the adc
testbench that saved the ramp (schematic, not committed), it sat within 3.4 uV of the
other frame at period 80 (its reset level, 2.28 mV, is the ramp current
through the switch). The difference came from the input gate, which closes at
period 81 and kicks X, and through C_c the ramp, by an amount that follows the
new input (0 V after the VDDA frame, 0.90 V after the 0.60 V frame); the
reset takes the kick out with a 23 ns time constant, so 5 ns later most of it
was still there. The residue that the review names is what the last frame
leaves, which is largest just before X is released, so the testbench reads it
at period 79.5. It then reads 1.8 uV at tt, 0.73 uV at ss_cold and 2.3 uV at
ff_hot (``signoff run signoff/pyramp_adc.toml``, 2026-12-25, schematic).

5 Whole-converter testbench (continued)
=======================================

**Counting frames by a measure that fails.** The VB residue loop asked for
the next fall of RST_X until a measure found none. ``signoff`` takes a failed
measure that other lines use as a run that cannot measure, and judged no row
of the bench. The falls are now counted on the vector first, and a fall that
is then not found is an error.

**d_cosim ahead of the analog time.** Each adc run prints "XSPICE time is
behind vtime" 18 to 95 times (``signoff run signoff/pyramp_adc.toml``, the
nominal runs and the ten mismatch samples): d_cosim cannot step the
controller back, and after a rejected analog step the controller stands at a
clock edge up to 16 ns past the accepted analog time. Every such time read
from the logs is a whole clock period. An input edge that fell inside such a
gap would be handed to the controller after the clock edge it missed, and
d_cosim then prints "simulated event is in the past"; no run printed it, so
no comparator or clock edge was taken out of order. Output delays are counted
from the controller's own time, so the control edges fall where the
controller put them. The message is left as it is; a run that prints the
second one is to be read as suspect.
