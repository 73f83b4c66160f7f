# MD's well on VH forward-biased its drain at slow_cold

MD's well was tied to VH. At slow_cold VH sagged to 2.0 V in phase B while VOUT was 2.5 V, so the drain
junction of MD to its well conducted and 1.8 pC flowed back from VOUT in each pulse, against 2.5 pC forward
(pump-core bench, slow_cold, schematic).

Fix: MD has its own well selector between VA and VOUT again, VH got a larger capacitor (6 pF) and a wider
switch from VOUT. The backward charge through MD fell to 0.10 pC at slow_cold (pump-core bench in the CI sign-off).
