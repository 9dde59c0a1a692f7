# LO near its limit at ss_1v62_85

With the pair at 200 um, a development transient of the whole front end, 4 us at mid-scale and ss_1v62_85, gave a smallest LO peak of 255 to 260 mV,
against the 250 mV row, with the detector both enabled and disabled.

## Cause

At the slow, hot corner 200 um gives gm of about 4.1 mS a device at 0.25 mA, 2.2 times the 2/R_p needed to
start, below the 2.5 times that the start-up budget asks for, and the pair does not switch the whole current.

## Fix

The pair is 300 um (gm/ID about 18 at ss_1v62_85, 4.5 mS). A `signoff sim` of the lo bench at ss_1v62_85 then
gave 354 mV at the trimmed code and a start 0.70 us after the enable. After the tank MIM was retuned for the wider
pair, the sign-off run gives 338 mV and 0.70 us there.
