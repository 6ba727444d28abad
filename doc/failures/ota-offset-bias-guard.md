# OTA offset bench refused its own bias at ss_cold

## Cause

The `ota_offset` deck prints its figures only while the bias runs, and it judged that by ib2
above 7.5 uA, half of the 15 uA that ib2 carried before the constant-gm bias. ib2 is now four
mirror units, 10 uA at tt and 7.19 uA at ss_cold, so at ss_cold the deck printed ib1 and ib2
alone and `ota_ib_pin` and `ota_ib1_pin` had no value there. The first whole run of CI on the
constant-gm bias (`.ci/run` on a clean clone of commit 13a9bad, 2026-12-24) failed on it.

## Fix

The guard is half of each design current, ib1 above 2.5 uA and ib2 above 5 uA. `signoff sim
signoff/lecsa.toml ota_offset --corner ss_cold` then gave 0.689 V on the OTA 2 and 3 pin and
0.659 V on the OTA 1 pin (limits 0.35 to 0.85 V), and its 30 mismatch samples drew ib2 from
6.73 to 7.62 uA.
