.. --------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. --------------------------------------------------------------------------

===========================
Channel crossings of ranges
===========================

The sign-off corners put the transistors, the supply, the temperature and the
passives at the same extreme. Each block's shortest bench was also run once at
the crossings that the specification's ranges allow, with ``make crossings``
(benches/crossings.toml). Slow and cold at 3.0 V is the sign-off ss corner
itself, so it is not repeated here.

1. Corners
==========

The crossing corners are listed in the following table.

+-----------------+---------+-------+------+-------+---------------+
| Corner          | Process | VDD   | VDDL | Temp  | res, cap, hbt |
+=================+=========+=======+======+=======+===============+
| ff_hot_low      | ff      | 3.0 V | 1.08 | 70 C  | bcs           |
+-----------------+---------+-------+------+-------+---------------+
| ss_passives_bcs | ss      | 3.0 V | 1.08 | 0 C   | bcs           |
+-----------------+---------+-------+------+-------+---------------+
| ff_passives_wcs | ff      | 3.6 V | 1.32 | 70 C  | wcs           |
+-----------------+---------+-------+------+-------+---------------+

2. Results
==========

Every run finished and every figure met its limit. All figures are from the
schematic, with ctdac_core simulated from its C-only extraction, and come from
one ``make crossings`` run on the circuits of commit ef36994. The compliance
bench is the shortest one that exercises the output stage and the range mirror
at full current, and the ff_hot_low case is the crossing where their headroom is
least (585 uA at 3.0 V and 70 C in the plan's budget, 575 uA here).

+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+
| Bench      | Blocks               | Figure             | ff_hot_low      | ss_passives_bcs | ff_passives_wcs | Limit            |
+============+======================+====================+=================+=================+=================+==================+
| droop      | ctdac_core           | droop_mv at code   | 0.0539 / 0.0110 | 0.0011 / 0.0116 | 0.0410 / 0.0076 | at most 0.667 mV |
|            | (extracted), level   | 1023 / 16          |                 |                 |                 |                  |
|            | shifters, V-to-I     |                    |                 |                 |                 |                  |
+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+
| loop       | V-to-I with range    | phase_margin_deg,  | 77.3            | 78.2            | 83.0            | at least 55 deg  |
|            | mirror and sink as   | worst of 4         |                 |                 |                 |                  |
|            | load                 |                    |                 |                 |                 |                  |
+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+
| startup    | whole analog         | glitch_ua, worst   | 0.023           | 0.082           | 0.030           | at most 0.47 uA  |
|            | channel, supplies    | order              |                 |                 |                 |                  |
|            | ramped               |                    |                 |                 |                 |                  |
+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+
| startup    | range-mirror cascode | startup_vcasp_us   | 53.3            | 66.2            | 50.9            | at most 100 us   |
|            | bias                 |                    |                 |                 |                 |                  |
+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+
| startup    | charging-source      | startup_casc_us    | 50.3            | 50.3            | 50.0            | at most 100 us   |
|            | cascode bias         |                    |                 |                 |                 |                  |
+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+
| startup    | vddl_monitor         | startup_force_us   | 49.5            | 49.5            | 49.5            | at most 100 us   |
+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+
| compliance | output stage and     | span_cathodic_v /  | 2.58 / 2.53     | 2.61 / 2.55     | 3.22 / 3.20     | at least 2.2 V   |
|            | range mirror         | span_anodic_v      |                 |                 |                 |                  |
+------------+----------------------+--------------------+-----------------+-----------------+-----------------+------------------+

No block stopped working and no row was missed, so no case was added as a row.
The pending list holds no crossing item.
