# Tamper monitor block

The tamper monitor of `block/` was built by `make block` at commit 2eaf559 on 8 cores, and this page was written from that build by `make block-report`.

| Figure | Value |
|---|---|
| die | 158.40 um by 128.52 um |
| core area | 11147.7 um2 |
| utilisation (CORE cells, sensors included) | 52.1 % |
| sensors | 16: 6 `flare_sensor_s1`, 5 `flare_sensor_s2`, 5 `flare_sensor_s3` |
| sensors' share of the cell area | 15.7 % |
| cells measured for coverage | 228 |
| coverage (largest distance from a cell to the nearest sensor) | 18.14 um, from `_229_` to `row\[1\].column\[2\].s1.sensor` |
| detailed routing violations | 0 |

## Stage times

Each stage's time is the sum of the elapsed times that the flow's logs of that stage give.

| Stage | Logs | Elapsed (s) |
|---|---|---|
| synthesis | 4 | 5.8 |
| floorplan | 4 | 3.8 |
| placement | 5 | 43.1 |
| clock tree | 1 | 9.1 |
| routing | 3 | 197.4 |
| finishing | 3 | 11.7 |
| all | | 270.9 |

## Orientations

| Sensor | Placed as (DEF orientation) |
|---|---|
| `flare_sensor_s1` | 3 FS, 3 N |
| `flare_sensor_s2` | 2 FS, 3 N |
| `flare_sensor_s3` | 3 FS, 2 N |

Of the sensors' 32 sides, 9 abut kit logic, 23 abut fill or decap cells, 0 abut another sensor and 0 abut nothing. The kit logic that abuts a sensor is `sg13g2_a21oi_1`, `sg13g2_buf_1`, `sg13g2_buf_4`, `sg13g2_dfrbpq_1`, `sg13g2_nor2_1`, `sg13g2_nor4_2`.

The flow places cells only as R0 (DEF N) and MX (DEF FS), so the block exercises each sensor class in those two orientations, beside the kit cells counted above. The flips about the vertical axis (MY and R180) and the pairs of cells the block does not hold are left to signoff's abutment check.
