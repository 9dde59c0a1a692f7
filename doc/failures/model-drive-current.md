# Model's gain 1.6 dB under the transistors after the LNA halves grew

With the LNA halves at 4 um by L 2 um and the 30 nH match coil, the model read 0.66 to 1.62 dB under the
transistors over the five corners (clean-clone CI run of commit ce3e0e6), and the row model_agreement failed at
four of them. Before the change it read within 0.02 to 0.82 dB.

## Cause

The model took the halves' RF drain current as the conductive part of their input admittance times v_lna, which
holds for a quasi-static common-gate stage. The larger halves break this twice over. At L 2 um they work near
their f_T, so their drain current also carries the channel charge's share, a transcapacitance that the real part
of the admittance leaves out. Their Cgs, now 2.4 pF for both, is also a fair part of vg's 5.4 pF decoupling, so
vg moves with the RF and takes some of the drive off the gates. On the schematic at tt the gain split bench read
the drain current 1.47 dB under the source current (0.38 dB with the old halves), and the model's current fell
0.74 dB where the transistors' fell 0.32 dB.

## Fix

The model bench now reads the drain current per volt of EMF from a block run: the core at its operating point
with the pair's sources held at their DC levels and read, the match coil and the 50 ohm source in place, and vg
on the core's own decoupling through a choke. That is the drive of the conversion matrix, and the same run gives
the LNA's noise, so signal and source noise share it. At tt on the extracted core it reads 4728 uA/V against
4350 uA/V from the admittance. In the clean-clone CI run of commit 5a2f66a the model came within 0.11 to 0.72 dB
of the transistors at the five corners, worst at ss_1v62_85. The match model still gives S11 and the compression
from the admittance.
