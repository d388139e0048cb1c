# OTA sinks 1% high

The first bias generator put the OTA output sinks about 1% above the 30 uA of the plan.

Cause: vbn was taken from the drain of the reference sink cascode directly, so the reference device and the OTA sinks saw different drain voltages, and DIBL in the 1 um sinks turned that into a current difference.

Fix: vbn is driven by a follower XMN3 from the reference drain, as noted in `spice/bias.spice`. See also the output common-mode note, which completed the match.
