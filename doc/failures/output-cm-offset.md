# Output common mode 47 mV low

After the NMOS cascodes were regulated the output common mode sat 47 mV below 0.70 V at tt, beyond the 40 mV row.

Cause: the bias reference sink still had a plain cascode, so its drain sat about 0.45 V away from the drains of the boosted OTA sinks. The mismatch in Vds, through the sinks' output resistance, set an imbalance of a few uA, and the CMFB had to pull the outputs to make it up.

Fix: the reference in `spice/bias.spice` now carries a copy of the booster (XMNB, XMPB), and vbn is driven by a follower (XMN3) so that the reference sink drain sits where the OTA sink drains do. The common-mode error at tt is now 8.4 mV (`signoff run signoff/incline_hold.toml`).
