# Malformed specification tables: each case edits one row of the real spec/spec.yaml
# (set: field -> value, or remove: true) and states what the loader's error must say.
- case: missing brief figure
  row: output_noise
  set: {brief: {row: 4}}
  expect: "isfet_pixel/output_noise): field 'brief'"
- case: unknown unit
  row: leakage_drift
  set: {unit: mV/hour}
  expect: "isfet_pixel/leakage_drift): field 'unit': unknown unit 'mV/hour'"
- case: limit changed without a reason
  row: offset_3sigma
  set: {limit: {max: 3.0}}
  expect: "classab_buffer/offset_3sigma): field 'limit': differs from the brief"
- case: a brief row removed
  row: output_noise
  remove: true
  expect: "brief row(s) [4] missing"
- case: a second revision after M1
  row: pixel_bias_current
  set: {revised: {milestone: M2, reason: wanted wider}}
  expect: "limits may be revised only once, at M1"
- case: a limit that is not a number
  row: thd
  set: {limit: {max: one}}
  expect: "field 'limit.max' must be a number"
- case: an unknown corner
  row: thd
  set: {corners: [xx_27C_3v3]}
  expect: "field 'corners': unknown corner 'xx_27C_3v3'"
- case: a revision with no reason
  row: pixel_bias_current
  set: {revised: {milestone: M1}}
  expect: "isfet_pixel/pixel_bias_current): field 'revised'"
- case: CI views outside the row's views
  row: unselected_drift_mc
  set: {ci_views: [layout]}
  expect: "isfet_column/unselected_drift_mc): field 'ci_views'"
- case: empty CI views
  row: unselected_drift_mc
  set: {ci_views: []}
  expect: "field 'ci_views': must be a non-empty subset"
- case: a row reading a spec section that does not exist
  row: powerup_drift_mc_datasheet_reset
  set: {reads: [pixel_resets]}
  expect: "isfet_pixel/powerup_drift_mc_datasheet_reset): field 'reads'"
