Design failures
===============

Each failure met while designing the channel is kept here with its cause and its fix.

Disc trim ports left floating
   The first discriminator schematic left its trim current nodes unconnected, so the trim code had no effect. The trim DAC outputs were wired to the first stage's ``tp`` and ``tn`` nodes.

PMOS bias switch without headroom
   A PMOS switch in series with the disc's bias diode left too little voltage for the diode at low supply. The enable switch was moved to the NMOS side of the reference current.

No model for pfet_01v8_lvt at L = 0.15 um
   ngspice stopped with "could not find a valid modelname" because the kit bins pfet_01v8_lvt from L = 0.35 um only. The LVT devices use L of 0.35 um or more.

Weak reset path in strong inversion
   Sized in strong inversion, the weak path's switch injected its channel charge onto the input node at the end of the soft step. The weak path was made a long, narrow device biased near threshold from the bias reference.

Disc enable drifts the CSA baseline
   In the first whole-channel run at tt, the disc's enable kicked the shared bias node by 45 mV and the CSA's PMOS bias by 17 mV. The reset released while they settled, and ``out`` drifted 140 mV in hold, so the channel converted again and again. The logic now resets the CSA only after the disc's bias has settled and raises arm after that reset's blanked cycle, and the CSA is given its own decoupled bias branch.

Switch controls from gates
   ``csa_reset``, ``csa_soft`` and the StrongARM clock were gates over flops that change on the same clock edge, which can glitch once the logic is hardened. Every switch control is now a flop output, and the two controls that need half-cycle pulses (the wide reset step and the StrongARM clock) are the kit's clock-gate cell (``sky130_fd_sc_hd__dlclkp_1``) on ``clk`` and on its inverse, enabled by a flop.
