# The recorded fresh-clone runs of `bash .ci/run` on 2 cores (CI=true, an empty HOME, a fresh clone
# with ../shared beside it, `taskset` to two cores). The figure of the brief's demand "CI ends within
# 60 minutes" (spec/brief.yaml ci_time) is the last run (latest date; on one date the one written
# last) whose `digest` is the current tree's CI digest (`python -m axtrode.digest ci`: every committed
# file but the records and prose, axtrode/digest.py); with none the demand is "not measured on this
# design" on the unmet list (issue 42). A run's digest is that of its commit (`git ls-tree`), so a
# record written in a later commit that changes only records and prose still belongs to that tree.
# A recorded measurement, not a gate on seconds: nothing in CI times itself.
# `condition` says what else ran on the machine (8 cores, one 8 MB L3 and one memory bus for all:
# a run beside others is slower than alone); `result` is the run's own verdict.
runs:
  - commit: d5d1521
    digest: 93b47d8b6634e172
    date: 2026-12-18
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 109.0
    condition: >-
      not alone: on the other cores, for parts of the run, the unit tests (2 cores, 11 min), ngspice
      re-runs of its decks (5 cores, ~25 min), a layout profile and two more CI runs (2 cores each)
    result: "make test: PASSED; 549 figures; 38 of 38 faults caught"
  - commit: beacb01
    digest: d88e837d451c8f4c
    date: 2026-12-18
    command: "taskset -c 4,5 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 80.0
    condition: "not alone: two other CI runs on cores 0,1 and 2,3 for most of it; 157.6 CPU-min (time -v)"
    result: >-
      make test: FAILED; the schematic column_hold unmeasured ("no .subckt isfet_pixel": a planted
      fault wrote the column's top cell alone into build/netlist while the bench read it; mended in
      7d9d9ec); the other 545 figures agree with d5d1521's (python -m axtrode.compare)
  - commit: 7d9d9ec
    digest: 55b8e58d81b6d541
    date: 2026-12-18
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 87.8
    condition: >-
      not alone: leftover processes of an aborted CI run on cores 2,3 for its first 31 min, a 4-core
      CI run on cores 4-7 from +48 min to its end; 173.3 CPU-min (time -v), 133.7 of them ngspice
      (docs/ci_budget.md)
    result: >-
      make test: PASSED; 549 figures (543 pass, 6 fail, every fail recorded), 38 of 38 faults
      caught, unmet list 21 lines before the CI-time line; against d5d1521, 547 figures agree (479
      to the last digit) and 2 differ, both the extracted pixel staircase at ss_85C_3v0, whose
      extracted netlist Magic wrote in another order in this run (the same lines, sorted)
  - commit: ad157ba
    digest: 6ffe6f660cdba4f0
    date: 2026-12-18
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 60.4
    condition: >-
      alone on the machine (nothing else ran but edits of text files); 119.6 CPU-min by the streams'
      own count (bash times): the chain 59.4 (layout 5.7, sign-off 6.2, extracted benches 47.5), unit
      tests 9.8, schematic benches 34.2, planted faults 16.1; ngspice 90.1 of them (docs/ci_budget.md)
    result: >-
      make test: FAILED on one unit test (tests/test_floating_net_r.py: its .ic deck lacked
      ngspice.SPARSE_SOLVER, which ngspice.run now asks of an .ic deck; mended in the next commit);
      549 figures, all 549 agree with d5d1521's and 547 with 7d9d9ec's (python -m axtrode.compare: the
      2 are the extracted pixel staircase at ss_85C_3v0, which moves with the order Magic writes the
      pixel's parasitics in, as between those two runs); 38 of 38 faults caught
  - commit: ac4c319
    digest: a4742e4199004a68
    date: 2026-12-18
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 59.7
    condition: >-
      alone on the machine (nothing else ran but edits of text files); 118.6 CPU-min by the streams'
      own count (bash times): the chain with the unit tests 67.7 (layout 4.2, sign-off 5.2, unit
      tests 8.6, extracted benches 49.7), schematic benches 33.6, planted faults 17.2
      (docs/ci_budget.md)
    result: >-
      make test: PASSED; 549 figures (543 pass, 6 fail, every fail recorded), all 549 agree with
      ad157ba's (446 to the last digit) and with d5d1521's (python -m axtrode.compare, 1 % of each
      figure's margin); 38 of 38 faults caught; unmet list 22 lines (16 open, 6 out of reach)
  - commit: 1fa376a
    digest: 8d987e95d93e69c0
    date: 2026-12-18
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 49.7
    condition: >-
      alone on the machine (nothing else ran but edits of text files); 98.8 CPU-min by the streams'
      own count (bash times): the chain with the unit tests 59.1 (layout 4.2, sign-off 5.2, unit
      tests 8.0, extracted benches 41.7), schematic benches 28.6, planted faults 11.1; ngspice 73.5
      of them (docs/ci_budget.md)
    result: >-
      make test: PASSED; 549 figures (543 pass, 6 fail, every fail recorded), all 549 agree with
      ac4c319's (466 to the last digit; python -m axtrode.compare, 1 % of each figure's margin); 38
      of 38 faults caught; unmet list 21 lines (15 open, 6 out of reach), 0 not recorded, 0 stale
  - commit: 3c251b5
    digest: 6ee91f867f5d025c
    date: 2026-12-18
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 50.4
    condition: >-
      alone on the machine (nothing else ran but edits of text files); 100.4 CPU-min by the streams'
      own count (bash times): layout 4.2, sign-off 4.8, unit tests 7.6, planted faults 11.5,
      schematic benches 29.5, extracted benches the rest
    result: >-
      make test: PASSED; 549 figures (543 pass, 6 fail, every fail recorded); against 1fa376a's, 547
      agree (473 to the last digit) and 2 differ, both the extracted pixel staircase at ss_85C_3v0
      (ph_linearity_error 0.743 -> 0.649 mV, ph_sensitivity_error -0.201 -> -0.307 %, both passing),
      whose extracted netlist Magic wrote with the same elements under other names and order, as
      between earlier runs; 38 of 38 faults caught; unmet list 21 lines (15 open, 6 out of reach)
  - commit: c7e9d0e
    digest: c70063b2b6c604ce
    date: 2026-12-19
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 118.3
    condition: >-
      issue 36's design (7bc298f: the Cs multiplier, guard 20/10, Cc 600 fF; the 60 s hold rows, the
      loop rows at three Cp, one more planted fault) with its docs. Not alone: on cores 2-7 for its
      first ~70 min the 10-minute row's make characterize jobs (up to ten ngspice decks of 50
      pixels, 1.5-3 GB each), then a 30-sample study of the same decks (4 decks) and a planted-fault
      re-run; 230.4 CPU-min by the streams' own count (layout 8.3, sign-off 16.1, unit tests 14.2,
      planted faults 24.3, schematic benches 60.2); ngspice 186.9 of all
    result: >-
      make test: PASSED; 553 figures (551 pass, 2 fail, both recorded: isfet_column
      clock_coupling_excess out of reach, isfet_diff psrr_10khz_mc open on issue 22); the pixel's
      staircase and hold rows pass on both views; 39 of 39 faults caught; unmet list 16 lines (15
      open, 1 out of reach), 0 not recorded, 0 stale
  - commit: 388e0de
    digest: c70063b2b6c604ce
    date: 2026-12-19
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 110.7
    condition: >-
      c7e9d0e with its docs (text only). Alone for its first 72 minutes (to past its planted
      faults' end), then two single-core ngspice study decks on cores 6,7, from +83 min the
      datasheet's info benches (~3 min on cores 2-5) and a make characterize subset on cores 6,7;
      212.6 CPU-min by the streams' own count (layout 5.6, sign-off 12.1, unit tests 11.6, planted
      faults 21.5, schematic benches 51.6); ngspice 176.2 of all (docs/ci_budget.md). Its column
      benches took 1.6-2.9x their earlier wall (extracted column_powerup 2757 s)
    result: >-
      make test: PASSED; 553 figures (551 pass, 2 fail, both recorded); against c7e9d0e's run 551
      agree (433 to the last digit; python -m axtrode.compare, 1 % of each figure's margin) and 2
      differ, both the extracted column at ss_85C_3v0, passing (crosstalk 0.297 -> 0.293 %,
      row_switch_injection 0.004 -> 0.021); 39 of 39 faults caught; unmet list 16 lines (15 open,
      1 out of reach), its ci_time read from the record before this run
  - commit: 6babf5d
    digest: 1d2c3402c06de997
    date: 2026-12-20
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 42.6
    condition: >-
      not alone: the second run below (a fresh clone of the same commit on cores 4,5) ran beside it
      from start to end (both started 14:33:45 and 14:33:51); nothing else ran but edits of text
      files. 83.3 CPU-min by the streams' own count (bash times): layout 5.1, sign-off 10.2 (the
      chain's, cumulative), unit tests 8.9, extracted benches ended 39:37, schematic benches 22.2,
      planted faults 12.4; make test's own end at 42:18, the venv before it (docs/ci_budget.md)
    result: >-
      make test: PASSED; 502 figures (500 pass, 2 fail, both recorded: isfet_diff psrr_10khz_mc and
      isfet_column clock_coupling_excess); 39 of 39 planted faults caught; unmet list 77 lines (26
      open, 1 out of reach, 50 not held on this design, 0 not recorded, 0 stale)
  - commit: 6babf5d
    digest: 1d2c3402c06de997
    date: 2026-12-20
    command: "taskset -c 4,5 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 42.4
    condition: >-
      not alone: the run above (the same commit on cores 0,1) ran beside it from start to end;
      nothing else. 83.3 CPU-min (layout 4.9, sign-off 10.0 cumulative, unit tests 8.6, extracted
      benches ended 40:27, schematic benches 21.9, planted faults 12.4); make test's end at 42:02
    result: >-
      make test: PASSED; 502 figures (500 pass, the same 2 recorded fails); 501 agree with the run
      above (python -m axtrode.compare, 407 to the last digit), 1 differs: the extracted column's
      crosstalk at ss_85C_3v0, 0.283 / 0.291 mV (limit 0.5), each clone's extraction written by Magic
      in its own order, as between earlier runs; 39 of 39 planted faults caught
  - commit: 971f92e
    digest: 6ea6afc8d07b26dd
    date: 2026-12-20
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 55.7
    condition: >-
      not alone: for parts of it a make layout signoff (6 cores, 7.5 min) and scattered single decks
      on the other cores; 105.4 CPU-min by the streams' count (the column's extracted benches did not
      run: no extracted column)
    result: >-
      make test: FAILED; the column's layout stopped (RouteError: its clock roof ran onto the new
      pixel's Cs plates; a stale layout cache had hidden it in the work tree), so the column had no
      sign-off and no extracted benches; mended in 846cc6c (the strip starts far enough right; the
      cache key of a composite reads the pixel's netlist)
  - commit: 846cc6c
    digest: 1923186a1860efa6
    date: 2026-12-20
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 59.7
    condition: >-
      not alone: make characterize of the new pixel rows ran beside it on 3-6 other cores for ~45 of
      its 60 minutes (one memory bus for all); 115.7 CPU-min (layout 5.7, sign-off 12.2 cumulative,
      unit tests 11.9, extracted benches ended 52:41, schematic benches 31.0, planted faults 17.4);
      make test's end at 59:14
    result: >-
      make test: FAILED on the record alone: 534 figures (517 pass, 17 fail); the unmet gate found the
      read-out's extracted temperature_coefficient_mc (114.4 uV/C) not recorded and issue 42's two
      column full-form records stale (the design they named is gone), and so the two gate faults
      (unmet_unrecorded_fail, unmet_stale_record) showed nothing: 40 of 42 faults caught. With the
      record of ac16bcd (same CI digest) the gate passes on this run's build (python -m axtrode.unmet
      --gate --require-faults: 0 not recorded, 0 stale) and both gate faults are caught
  - commit: ac16bcd
    digest: 1923186a1860efa6
    date: 2026-12-20
    command: "taskset -c 0,1 bash .ci/run"
    cores: 2
    fresh_clone: true
    wall_min: 49.8
    condition: >-
      alone but for edits of text files and one 17 s datasheet regeneration on core 7; 94.8 CPU-min
      (layout 5.0, sign-off 10.4 cumulative, unit tests 9.3, extracted benches ended 44:39,
      schematic benches 24.5, planted faults 15.3); make test's end at 49:23
    result: >-
      make test: PASSED; 534 figures (517 pass, 17 fail, every fail recorded); 42 of 42 planted
      faults caught; unmet list 126 lines (46 open, 1 out of reach, 79 not held on this design,
      0 not recorded, 0 stale)
