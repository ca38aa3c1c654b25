Made-up input of the datasheet generator's tests, in the form of the model sweeps' report, which names its commit here: on commit testcase.

# Model sweeps

## tt_1v20_25c

| LO, GHz | Peak I, dBm | Peak Q, dBm | Status |
|---|---|---|---|
| 4.00 | -31.35 | -31.47 | met |
| 6.00 | -29.19 | -29.40 | met |
| 8.00 | -28.47 | -28.56 | met |

## ss_1v08_m40c

| LO, GHz | Peak I, dBm | Peak Q, dBm | Status |
|---|---|---|---|
| 4.00 | -31.66 | -31.65 | met |
| 6.00 | -29.51 | -29.44 | met |
| 8.00 | -28.13 | -28.09 | met |

## ff_1v32_85c

| LO, GHz | Peak I, dBm | Peak Q, dBm | Status |
|---|---|---|---|
| 4.00 | -31.44 | -31.56 | met |
| 6.00 | -29.52 | -29.70 | met |
| 8.00 | -29.05 | -29.26 | met |
