# Model records

These records come from the real-number model (`model/hemp_model.sv`) with its parameters taken from
block simulations at each point, as the model bench takes them (`python3 -m hemp.model --model-only`
through `signoff sim ... model --corner tt --at vdd=V --at temp=T`, process typical, cell pair extracted
from its layout). They are not transistor-level wake-ups. `make records` writes this page.

## Wake-up time against supply and temperature

100 uA load, EN to within 2% of the final VOUT.

| VDD (V) | Temperature (C) | Model wake-up (us) |
|---|---|---|
| 1.62 | -40 | 1.139 |
| 1.62 | 27 | 1.078 |
| 1.62 | 85 | 1.106 |
| 1.8 | -40 | 0.977 |
| 1.8 | 27 | 0.919 |
| 1.8 | 85 | 0.898 |
| 1.98 | -40 | 0.899 |
| 1.98 | 27 | 0.819 |
| 1.98 | 85 | 0.805 |

## Average supply current of a duty-cycled radio

EN high for each burst once every 10 ms at tt, 1.8 V and 27 C, 100 uA load. The charge per burst is the model's supply charge from EN rising to 3 us after it falls, so it holds the wake-up. Between bursts the shutdown current of 0.023151 uA is added. The model's supply current leaves out the charge that fills the regulator's VPMP decoupling at each wake-up.

| Burst (us) | Charge per burst (nC) | Average supply current (uA) |
|---|---|---|
| 10 | 9.276 | 0.951 |
| 20 | 17.951 | 1.818 |
| 50 | 43.977 | 4.421 |
| 100 | 87.352 | 8.758 |
| 200 | 174.104 | 17.433 |
| 500 | 434.359 | 43.458 |
| 1000 | 868.118 | 86.833 |

## Commands

    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.62 --at temp=-40 --out build/records/model-1.62--40
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.62 --at temp=27 --out build/records/model-1.62-27
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.62 --at temp=85 --out build/records/model-1.62-85
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.8 --at temp=-40 --out build/records/model-1.8--40
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.8 --at temp=27 --out build/records/model-1.8-27
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.8 --at temp=85 --out build/records/model-1.8-85
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.98 --at temp=-40 --out build/records/model-1.98--40
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.98 --at temp=27 --out build/records/model-1.98-27
    HEMP_MODEL_ONLY=1 signoff sim signoff/hemp.toml model --corner tt --at vdd=1.98 --at temp=85 --out build/records/model-1.98-85
    signoff sim signoff/hemp.toml shutdown --corner tt --at temp=27 --out build/records/shutdown
