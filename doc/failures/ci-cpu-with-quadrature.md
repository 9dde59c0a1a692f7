# CI over its CPU budget with the quadrature sign-off

The clean-clone CI run of commit 6a92700, the first with signoff/quadrature.toml, passed every configuration but
took 1448 s and 184.3 CPU-minutes, against the 170 CPU-minutes that CI may take. The run of commit 3a1c7fe,
without the quadrature front end, had taken 136.4.

## Cause

The quadrature sign-off ran beside the single-phase one, the unit tests and the core's, so more runs than
cores shared the machine, and every run took longer: the single-phase rows took 1363 s of wall time against
1007 s in the run of 3a1c7fe, and the unit tests 505 s against 277 s. The quadrature configuration itself, by the
times in its run folders, took about 15 CPU-minutes with its fault.

The machine was also slower than before. With the quadrature sign-off moved after the others (commit 70f0015),
the single-phase rows took 1193 s and the unit tests 305 s, with the same circuits and benches, and CI took
178.2 CPU-minutes.

## Attempts

| attempt | commit | CI wall time | CI CPU time |
|---|---|---|---|
| quadrature sign-off beside the others | 6a92700 | 1448 s | 184.3 CPU-minutes |
| 1. quadrature sign-off after the others; the start bench split so the fault reruns only the 1.2 us reversed start | 70f0015 | 1452 s | 178.2 CPU-minutes |
| 2. the LO mismatch row's search starts at code 13, its corner's code without mismatch, with no probe (one 1.1 us run a sample instead of a 0.9 us probe and a 1.1 us run); the quadrature gain rows at four corners and the forced start at three, each with its reason | 4311bca | 1290 s | 158.6 CPU-minutes |

The single-phase figures of attempt 2 equal those of the run of 3a1c7fe, the LO mismatch samples included
(292.43 mV in sample 1 in both), except the model agreement at ss_1v62_m40, which read 0.5743 dB against 0.5746.

## Fix

The design keeps attempt 2. Its margin is 11 CPU-minutes, and the CPU time of the same benches has moved by up
to 18% between runs (failure note "Front-end step limit" and the runs above), so a bench that grows is
shortened, not given more time.
