# Detector trip on the whole front end

The det bench judges the detector against an LO source that is a clean differential sine behind half the tank's
R_p on each side, with the tank's common-mode step at enable. The real tank also carries a common-mode ripple at
twice the LO frequency. We measured the trip once on the whole front end at the typical corner to see whether the
det bench's figure holds there.

## Method

The det_frontend bench (benches/det_frontend.py) runs the front end with the detector from the tank itself, at
mid-scale trim. det_en rises with the enable, as the sequencer raises it with bias_en, and the strobe, the
references and their source impedances are those of the det bench (50 MHz from 50 ohm through a kit buffer,
vref_pk 1.15 V and vref_thr 1.176 V through 1 kohm with 10 pF).

The LO amplitude is set by a differential bench load across tank_p and tank_n, which leaves the tank's common
mode to the circuit. The LO starts unloaded, the load brings it down to about 118 mV at 1.1 us and holds it there
for 1 us, and then eases off so that the LO rises at about 32 mV/us, as in the det bench. Only strobes after the
hold count, since the unloaded LO trips the flag at once.

The bench is registered in dev/dev.toml, outside CI:

    signoff sim dev/dev.toml det_frontend --corner tt_1v80_27

## Result

Both runs were made on commit 04f5881 with the switched gate bias of the detector (failure note "LO frequency
followed vref_pk in normal mode"), on the schematic.

| run | trip at tt_1v80_27 |
|---|---|
| det bench, `signoff sim signoff/downmix.toml det --corner tt_1v80_27` | 161.81 mV |
| det_frontend bench, command above | 165.76 mV |

The front end trips 3.95 mV above the det bench, inside the 10 mV that we allow before the det bench's source
must carry the tank's common mode. At the trip the LO rose at 32.4 mV/us and the tank's common mode carried
3.88 mV (peak) of ripple at 2 f_LO, against 10.83 mV with the LO unloaded at 330 mV. The ripple is highest at
the LO's zero crossings.

Because the load lowers the ripple along with the LO, we also ran the det bench with that ripple added to its
source (parameter cm_ripple, `signoff sim signoff/downmix.toml det --corner tt_1v80_27 --samples 0 --at
cm_ripple=0,0.0038,0.0103`):

| cm_ripple | trip |
|---|---|
| 0 | 161.81 mV |
| 3.8 mV | 163.88 mV |
| 10.3 mV | 164.09 mV |

Even the full ripple of the unloaded LO moves the trip by 2.3 mV, so the det bench keeps cm_ripple at 0. The
run was made at tt only, and the other corners were not repeated on the front end.
