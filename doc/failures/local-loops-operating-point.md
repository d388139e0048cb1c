# Local loop bench resting on a transient operating point at ff_hot

local_loops feeds the floating top plates and the Cs bottom plate of its hold network through 1 GOhm, and corrects each feed for the leakage that the last operating point showed. At ff_hot the ninth of its twelve operating points failed dynamic gmin, true gmin and source stepping, and ngspice took it from its transient fallback (`signoff sim signoff/incline_hold.toml local_loops --corner ff_hot --samples 0`). The bottom plate was still 2.40 mV from its hold level after the twelfth pass, where the other corners came within 0.3 uV.

Cause: at 85 C on the fast corner the bottom plate leaks through its switches so strongly that a step of its feed moves it by only about 0.28 of the step. Each pass took off about a quarter of the error that was left, so the feed was still moving 10 to 17 mV a pass late in the loop. With the OTA open in DC, those moves swing the differential output by several millivolts between passes (5.7 and 12.3 mV in passes 6 and 7), and some starts then found no converging path.

Fix: the bottom plate's correction divides by the slope that the last two operating points show. The bench now takes six passes, and at every corner each of them converges by dynamic gmin stepping, with no fallback. At ff_hot the bottom plate ends 0.2 uV from its hold level, and every loop margin moved by at most 0.001 deg (64.949 deg for the lowest, as before).
