# The full form of each row as `make characterize` measured it (axtrode/fullform.py; issue 42).
# Written by `python -m axtrode.characterize` (never by hand): per row and view the value of each
# figure by corner (null: unmeasured, its error under `errors`), the corners that fail, the run
# that made them (`runs`: command, commit, date, wall time, longest jobs) and the digests of the
# design's inputs and of the row's full form (axtrode/digest.py). The unmet list (axtrode/unmet.py)
# prints a row whose full form this does not hold on the current design, and every failing figure.
runs:
- command: python -m axtrode.characterize --jobs 1 --only column_hold_mc --corner mc_ --record /work/runs/char/spec/characterization.yaml
  commit: 606317d
  date: '2026-12-20'
  design: 1710512e45d8e79c
  wall_min: 24.7
  jobs: 4
  workers: 1
  longest: ['column_hold_mc extracted mc_ff_85C_3v6: 12.8 min', 'column_hold_mc extracted mc_tt_85C_3v3: 9.6 min', 'column_hold_mc schematic mc_tt_85C_3v3: 2.2 min', 'column_hold_mc schematic mc_ff_85C_3v6:
      0.1 min']
  id: 1
- command: python -m axtrode.characterize --jobs 2 --only buffer_offset --corner mc_
  commit: 59f195c
  date: '2026-12-20'
  design: 1710512e45d8e79c
  wall_min: 92.7
  jobs: 30
  workers: 2
  longest: ['buffer_offset extracted mc_tt_-40C_3v3: 8.7 min', 'buffer_offset extracted mc_fs_-40C_3v3: 8.3 min', 'buffer_offset extracted mc_sf_85C_3v6: 8.2 min', 'buffer_offset extracted mc_ss_-40C_3v0:
      8.1 min', 'buffer_offset extracted mc_fs_-40C_3v0: 7.9 min']
  id: 2
- command: python -m axtrode.characterize --jobs 1 --only diff_drift --corner mc_ --record /work/runs/char/spec/characterization.yaml
  commit: 054dbdc
  date: '2026-12-20'
  design: 1710512e45d8e79c
  wall_min: 39.9
  jobs: 4
  workers: 1
  longest: ['diff_drift extracted mc_ff_85C_3v6: 14.0 min', 'diff_drift extracted mc_tt_85C_3v3: 13.6 min', 'diff_drift schematic mc_ff_85C_3v6: 6.3 min', 'diff_drift schematic mc_tt_85C_3v3: 5.9 min']
  id: 3
- command: python -m axtrode.characterize --jobs 7 --only column_scan --record /work/runs/char/spec/characterization.yaml
  commit: d706e81
  date: '2026-12-20'
  design: 1710512e45d8e79c
  wall_min: 11.3
  jobs: 90
  workers: 7
  longest: ['column_scan extracted sf_27C_3v3: 1.7 min', 'column_scan extracted ff_-40C_3v6: 1.6 min', 'column_scan extracted ff_-40C_3v0: 1.6 min', 'column_scan extracted sf_85C_3v0: 1.6 min', 'column_scan
      extracted ff_-40C_3v3: 1.6 min']
  id: 4
- command: python -m axtrode.characterize --jobs 4 --only column_hold --no-mc --corner tt_-40C_3v0 --corner tt_-40C_3v3 --corner tt_-40C_3v6 --corner tt_27C_3v0 --corner tt_27C_3v3 --corner tt_27C_3v6 --corner
    tt_85C_3v0 --corner tt_85C_3v3 --corner tt_85C_3v6 --corner ss_-40C_3v0 --corner ss_-40C_3v3 --corner ss_-40C_3v6 --corner ss_27C_3v0 --corner ss_27C_3v6 --corner ss_85C_3v0 --corner ss_85C_3v3 --corner
    ss_85C_3v6 --corner ff_-40C_3v0 --corner ff_-40C_3v3 --corner ff_-40C_3v6 --corner ff_27C_3v0 --corner ff_27C_3v3 --corner ff_27C_3v6 --corner ff_85C_3v0 --corner ff_85C_3v3 --corner ff_85C_3v6 --corner
    sf_-40C_3v0 --corner sf_-40C_3v3 --corner sf_-40C_3v6 --corner sf_27C_3v0 --corner sf_27C_3v3 --corner sf_27C_3v6 --corner sf_85C_3v0 --corner sf_85C_3v3 --corner sf_85C_3v6 --corner fs_-40C_3v0 --corner
    fs_-40C_3v3 --corner fs_-40C_3v6 --corner fs_27C_3v0 --corner fs_27C_3v3 --corner fs_27C_3v6 --corner fs_85C_3v0 --corner fs_85C_3v3 --corner fs_85C_3v6 --record /work/runs/char/spec/characterization.yaml
  commit: d706e81
  date: '2026-12-20'
  design: 1710512e45d8e79c
  wall_min: 0.9
  jobs: 176
  workers: 4
  longest: ['column_hold extracted ff_-40C_3v3: 0.6 min', 'column_hold extracted fs_-40C_3v3: 0.5 min', 'column_hold extracted fs_-40C_3v6: 0.3 min', 'column_hold extracted ss_-40C_3v3: 0.3 min', 'column_hold
      extracted sf_-40C_3v3: 0.2 min']
  id: 5
- command: python -m axtrode.characterize --jobs 1 --only column_hold --no-mc --corner ss_27C_3v3 --view schematic --record /work/runs/char/spec/characterization.yaml
  commit: d706e81
  date: '2026-12-20'
  design: 1710512e45d8e79c
  wall_min: 0.0
  jobs: 2
  workers: 1
  longest: ['column_hold schematic ss_27C_3v3: 0.0 min', 'column_hold_mc schematic ss_27C_3v3: 0.0 min']
  id: 6
- command: python -m axtrode.characterize --jobs 4 --only pixel_powerup --only pixel_hold --only pixel_ph_step --corner mc_
  commit: 846cc6c
  date: '2026-12-20'
  design: 120c75437f551c7b
  wall_min: 26.4
  jobs: 24
  workers: 4
  longest: ['pixel_powerup extracted mc_tt_85C_3v3: 23.6 min', 'pixel_powerup extracted mc_ff_85C_3v6: 18.3 min', 'pixel_powerup schematic mc_tt_85C_3v3: 12.2 min', 'pixel_ph_step extracted mc_tt_85C_3v3:
      8.8 min', 'pixel_ph_step extracted mc_ss_85C_3v0: 4.9 min']
  id: 7
rows:
  classab_buffer/offset_3sigma:
    row: c3ba5080328c8ee7
    views:
      schematic:
        run: 2
        design: 1710512e45d8e79c
        values: {mc_ff_-40C_3v0: 1.6114948810254974, mc_ff_-40C_3v3: 1.6016972138610825, mc_ff_-40C_3v6: 1.5921962695356977, mc_fs_-40C_3v0: 1.6442827669869176, mc_fs_-40C_3v3: 1.6339022811343384, mc_fs_-40C_3v6: 1.623823953113689,
          mc_sf_85C_3v0: 1.6026798100149184, mc_sf_85C_3v3: 1.5929528570891542, mc_sf_85C_3v6: 1.5834858566632597, mc_ss_-40C_3v0: 1.6399696769950807, mc_ss_-40C_3v3: 1.629682025158394, mc_ss_-40C_3v6: 1.619778888241374,
          mc_tt_-40C_3v0: 1.6248363568748752, mc_tt_-40C_3v3: 1.6148284880798855, mc_tt_-40C_3v6: 1.6051423018996873}
        fail: []
      extracted:
        run: 2
        design: 1710512e45d8e79c
        values: {mc_ff_-40C_3v0: 1.5296863432554584, mc_ff_-40C_3v3: 1.5222767037987792, mc_ff_-40C_3v6: 1.5150373727094721, mc_fs_-40C_3v0: 1.5657762916387439, mc_fs_-40C_3v3: 1.5580151827932578, mc_fs_-40C_3v6: 1.5504149580727133,
          mc_sf_85C_3v0: 1.6801992363829428, mc_sf_85C_3v3: 1.6714581352290119, mc_sf_85C_3v6: 1.6629159917594336, mc_ss_-40C_3v0: 1.5620494425169718, mc_ss_-40C_3v3: 1.5543585896355943, mc_ss_-40C_3v6: 1.546747723096312,
          mc_tt_-40C_3v0: 1.544241299524651, mc_tt_-40C_3v3: 1.536686196318367, mc_tt_-40C_3v6: 1.5292702644621667}
        fail: []
  isfet_column/buffer_quiescent_current:
    row: 11ee4f5cddc89bcb
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 1.00632633, ff_-40C_3v3: 1.03710141, ff_-40C_3v6: 1.0670970349999997, ff_27C_3v0: 1.02274219, ff_27C_3v3: 1.0492762500000001, ff_27C_3v6: 1.07568218, ff_85C_3v0: 1.0393687500000002,
          ff_85C_3v3: 1.06373524, ff_85C_3v6: 1.08813435, fs_-40C_3v0: 1.1996754299999999, fs_-40C_3v3: 1.23821431, fs_-40C_3v6: 1.2758413037071725, fs_27C_3v0: 1.1610529600000001, fs_27C_3v3: 1.1923482618485801,
          fs_27C_3v6: 1.2233699073887248, fs_85C_3v0: 1.15089749784644, fs_85C_3v3: 1.1786055, fs_85C_3v6: 1.2062818199999998, sf_-40C_3v0: 0.9433318614592492, sf_-40C_3v3: 0.9741485508356235, sf_-40C_3v6: 1.0028020887130324,
          sf_27C_3v0: 0.9731308610000001, sf_27C_3v3: 0.9990180975716981, sf_27C_3v6: 1.0242590299999998, sf_85C_3v0: 0.9964292112905716, sf_85C_3v3: 1.0200791281675077, sf_85C_3v6: 1.04355307, ss_-40C_3v0: 1.1138811348438427,
          ss_-40C_3v3: 1.1505944799999999, ss_-40C_3v6: 1.1857856, ss_27C_3v0: 1.0984580038907223, ss_27C_3v3: 1.128409890657455, ss_27C_3v6: 1.1577282, ss_85C_3v0: 1.09934387, ss_85C_3v3: 1.12597065, ss_85C_3v6: 1.15237104,
          tt_-40C_3v0: 1.05599728, tt_-40C_3v3: 1.08958394, tt_-40C_3v6: 1.12205509, tt_27C_3v0: 1.05824816, tt_27C_3v3: 1.08641355549294, tt_27C_3v6: 1.11424249, tt_85C_3v0: 1.06764999, tt_85C_3v3: 1.0931267199999999,
          tt_85C_3v6: 1.11851772}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 1.0374846705090124, ff_-40C_3v3: 1.07148917315368, ff_-40C_3v6: 1.104052243636565, ff_27C_3v0: 1.042034886326, ff_27C_3v3: 1.0701812907188126, ff_27C_3v6: 1.0981065600311226,
          ff_85C_3v0: 1.0543365400135727, ff_85C_3v3: 1.0798740118140475, ff_85C_3v6: 1.10540621883345, fs_-40C_3v0: 1.1953339839728399, fs_-40C_3v3: 1.235377250975305, fs_-40C_3v6: 1.274201903601225, fs_27C_3v0: 1.1525482935538327,
          fs_27C_3v3: 1.184460728941495, fs_27C_3v6: 1.2160274725753575, fs_85C_3v0: 1.1426209370646, fs_85C_3v3: 1.1707164751414398, fs_85C_3v6: 1.1987609952170852, sf_-40C_3v0: 0.9727746066548554, sf_-40C_3v3: 1.00647231761187,
          sf_-40C_3v6: 1.0383480515387173, sf_27C_3v0: 0.9911946586801046, sf_27C_3v3: 1.01909408032448, sf_27C_3v6: 1.04592631064904, sf_85C_3v0: 1.0108577776198375, sf_85C_3v3: 1.035749551295595, sf_85C_3v6: 1.0603507680952549,
          ss_-40C_3v0: 1.1140763354057148, ss_-40C_3v3: 1.1527857313499401, ss_-40C_3v6: 1.1897789176123101, ss_27C_3v0: 1.093124724014025, ss_27C_3v3: 1.1240254310962825, ss_27C_3v6: 1.154022, ss_85C_3v0: 1.0937450903482324,
          ss_85C_3v3: 1.1208634875976375, ss_85C_3v6: 1.1476896112183823, tt_-40C_3v0: 1.073629575152505, tt_-40C_3v3: 1.1100759967537825, tt_-40C_3v6: 1.1447505843973875, tt_27C_3v0: 1.0662823645457, tt_27C_3v3: 1.09572278007274,
          tt_27C_3v6: 1.1246718726524, tt_85C_3v0: 1.07287683, tt_85C_3v3: 1.09921314, tt_85C_3v6: 1.1253936644033027}
        fail: []
  isfet_column/crosstalk:
    row: eddb48b7d3308eb9
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.00030083770830025003, ff_-40C_3v3: 0.0002600000001962144, ff_-40C_3v6: 0.0005758914674025561, ff_27C_3v0: 0.00015999999991578306, ff_27C_3v3: 0.0008199999999014551, ff_27C_3v6: 0.00078999999963969,
          ff_85C_3v0: 0.000500000000069889, ff_85C_3v3: 0.0003600000000325565, ff_85C_3v6: 0.0006899999998033479, fs_-40C_3v0: 0.0008700000000416708, fs_-40C_3v3: 0.0006099999998454564, fs_-40C_3v6: 0.0008099999999622298,
          fs_27C_3v0: 0.0006099999998454564, fs_27C_3v3: 0.0007700000002053287, fs_27C_3v6: 0.0011099999999153454, fs_85C_3v0: 0.0006499999996023575, fs_85C_3v3: 0.0006400000001072215, fs_85C_3v6: 0.0008799999999808961,
          sf_-40C_3v0: 3.0000000039720476e-05, sf_-40C_3v3: 0.00017999999979423364, sf_-40C_3v6: 0.00014999999997655777, sf_27C_3v0: 5.999999985739635e-05, sf_27C_3v3: 4.000000020099037e-05, sf_27C_3v6: 0.00014999999997655777,
          sf_85C_3v0: 0.00040000000001150227, sf_85C_3v3: 0.0005700000000885552, sf_85C_3v6: 0.0008899999999201214, ss_-40C_3v0: 0.00010000000005838672, ss_-40C_3v3: 0.000500000000069889, ss_-40C_3v6: 0.0007900000000837792,
          ss_27C_3v0: 0.00018999999995550354, ss_27C_3v3: 0.0003500000000933312, ss_27C_3v6: 0.0010200000000182285, ss_85C_3v0: 0.0003400000001541059, ss_85C_3v3: 0.0007399999999435636, ss_85C_3v6: 0.0007300000000043383,
          tt_-40C_3v0: 0.00029000000001389026, tt_-40C_3v3: 0.0003400000001541059, tt_-40C_3v6: 0.0003600000000325565, tt_27C_3v0: 0.00054999999998806, tt_27C_3v3: 0.0006899999998033479, tt_27C_3v6: 0.00030999999989234084,
          tt_85C_3v0: 0.00043999999999044803, tt_85C_3v3: 0.0004900000001306637, tt_85C_3v6: 0.0003799999999110071}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.288590000000033, ff_-40C_3v3: 0.2883200000001196, ff_-40C_3v6: 0.2880200000001665, ff_27C_3v0: 0.28834999999993727, ff_27C_3v3: 0.28833999999999804, ff_27C_3v6: 0.28813000000038613,
          ff_85C_3v0: 0.2883599999998765, ff_85C_3v3: 0.2884000000000775, ff_85C_3v6: 0.28805462269065885, fs_-40C_3v0: 0.288379999999977, fs_-40C_3v3: 0.2882799999999186, fs_-40C_3v6: 0.2880400000000449,
          fs_27C_3v0: 0.2881900000000215, fs_27C_3v3: 0.28820999999989994, fs_27C_3v6: 0.2881600000002038, fs_85C_3v0: 0.2841200282177603, fs_85C_3v3: 0.2883700000002598, fs_85C_3v6: 0.28817000000014303,
          sf_-40C_3v0: 0.28868999999986933, sf_-40C_3v3: 0.28859999999975017, sf_-40C_3v6: 0.28834938081478967, sf_27C_3v0: 0.28863999999995116, sf_27C_3v3: 0.2884800000000354, sf_27C_3v6: 0.2886099999996894,
          sf_85C_3v0: 0.29851318588014486, sf_85C_3v3: 0.29075014379609243, sf_85C_3v6: 0.28814381894193275, ss_-40C_3v0: 0.2886799999999301, ss_-40C_3v3: 0.2883816311598508, ss_-40C_3v6: 0.28826000000004015,
          ss_27C_3v0: 0.2881900000000215, ss_27C_3v3: 0.28810131445000664, ss_27C_3v6: 0.28817999999963817, ss_85C_3v0: 0.2906776977695813, ss_85C_3v3: 0.28739872303962244, ss_85C_3v6: 0.28817000000014303,
          tt_-40C_3v0: 0.288590000000033, tt_-40C_3v3: 0.2882799999999186, tt_-40C_3v6: 0.28824999999965684, tt_27C_3v0: 0.28850000000013587, tt_27C_3v3: 0.28797000000002626, tt_27C_3v6: 0.28818000000008226,
          tt_85C_3v0: 0.30455134015117125, tt_85C_3v3: 0.28838999999969417, tt_85C_3v6: 0.288012955345085}
        fail: []
  isfet_column/decoder_quiescent_current:
    row: 2387d010b96ca871
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 7.520890325629654e-07, ff_-40C_3v3: 8.075478129114899e-07, ff_-40C_3v6: 8.869224962831355e-07, ff_27C_3v0: 7.697787677291617e-05, ff_27C_3v3: 8.453460350951717e-05, ff_27C_3v6: 9.242173579462922e-05,
          ff_85C_3v0: 0.0012671341137855052, ff_85C_3v3: 0.001381961537981765, ff_85C_3v6: 0.001501514743261475, fs_-40C_3v0: 2.5205128018062297e-07, fs_-40C_3v3: 2.4685104153576563e-07, fs_-40C_3v6: 2.6269175726823575e-07,
          fs_27C_3v0: 3.0450025735683722e-06, fs_27C_3v3: 3.3683252852223374e-06, fs_27C_3v6: 3.73934563391426e-06, fs_85C_3v0: 0.00011972442659354026, fs_85C_3v3: 0.00013251323086493853, fs_85C_3v6: 0.00014642022504925427,
          sf_-40C_3v0: 2.825186249911315e-06, sf_-40C_3v3: 3.0914985247882574e-06, sf_-40C_3v6: 3.397156021686115e-06, sf_27C_3v0: 0.000246605796736271, sf_27C_3v3: 0.0002697011775056597, sf_27C_3v6: 0.00029374495651272495,
          sf_85C_3v0: 0.0032058712984479724, sf_85C_3v3: 0.00348576721, sf_85C_3v6: 0.003776187545, ss_-40C_3v0: 2.5974035824736813e-07, ss_-40C_3v3: 2.578762139573049e-07, ss_-40C_3v6: 2.750374713884562e-07,
          ss_27C_3v0: 6.762993600645969e-06, ss_27C_3v3: 7.387872495651742e-06, ss_27C_3v6: 8.061980837967525e-06, ss_85C_3v0: 0.000160766564588275, ss_85C_3v3: 0.000173672258560528, ss_85C_3v6: 0.00018693134611036827,
          tt_-40C_3v0: 3.343268677878319e-07, tt_-40C_3v3: 3.426297302372889e-07, tt_-40C_3v6: 3.6920881914218926e-07, tt_27C_3v0: 2.240789466888435e-05, tt_27C_3v3: 2.45977087317948e-05, tt_27C_3v6: 2.689266284426945e-05,
          tt_85C_3v0: 0.000446425894, tt_85C_3v3: 0.00048495309565030055, tt_85C_3v6: 0.0005249853055}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 9.9955399207243e-07, ff_-40C_3v3: 1.0564245546699146e-06, ff_-40C_3v6: 1.1193797383847175e-06, ff_27C_3v0: 7.667904407333194e-05, ff_27C_3v3: 8.435465296705479e-05, ff_27C_3v6: 9.23314835102e-05,
          ff_85C_3v0: 0.00126708903, ff_85C_3v3: 0.001381923325, ff_85C_3v6: 0.00150145445320167, fs_-40C_3v0: 5.167155112190582e-07, fs_-40C_3v3: 5.152902300693823e-07, fs_-40C_3v6: 5.150640671111841e-07,
          fs_27C_3v0: 3.3139913714045947e-06, fs_27C_3v3: 3.631607753238567e-06, fs_27C_3v6: 3.974551029376717e-06, fs_85C_3v0: 0.00011891790939668851, fs_85C_3v3: 0.0001317945701057705, fs_85C_3v6: 0.00014581123790373299,
          sf_-40C_3v0: 3.014600086536288e-06, sf_-40C_3v3: 3.299576663787925e-06, sf_-40C_3v6: 3.5976717158085356e-06, sf_27C_3v0: 0.000244289982386291, sf_27C_3v3: 0.00026744491217417797, sf_27C_3v6: 0.0002916991155399705,
          sf_85C_3v0: 0.00320582925152223, sf_85C_3v3: 0.00348572653608479, sf_85C_3v6: 0.00377612956, ss_-40C_3v0: 5.17193256948931e-07, ss_-40C_3v3: 5.208856086076276e-07, ss_-40C_3v6: 5.264921089138228e-07,
          ss_27C_3v0: 6.952132785579206e-06, ss_27C_3v3: 7.60135121012585e-06, ss_27C_3v6: 8.279736550253975e-06, ss_85C_3v0: 0.00015806077810406102, ss_85C_3v3: 0.00017097703515852724, ss_85C_3v6: 0.00018432128087239225,
          tt_-40C_3v0: 5.923492301207875e-07, tt_-40C_3v3: 6.040756985433227e-07, tt_-40C_3v6: 6.173645010500837e-07, tt_27C_3v0: 2.26297612162041e-05, tt_27C_3v3: 2.4855969176387326e-05, tt_27C_3v6: 2.7188236148705802e-05,
          tt_85C_3v0: 0.00044638306247161925, tt_85C_3v3: 0.000484911681, tt_85C_3v6: 0.0005249274184091938}
        fail: []
  isfet_column/pixels_quiescent_current:
    row: 5579e7b65f1e7425
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 1.7717212, ff_-40C_3v3: 1.7778084699999999, ff_-40C_3v6: 1.7834481378740399, ff_27C_3v0: 1.7754477800000001, ff_27C_3v3: 1.7804469200000002, ff_27C_3v6: 1.7851499437575198,
          ff_85C_3v0: 1.77892433, ff_85C_3v3: 1.78332485, ff_85C_3v6: 1.78749812656087, fs_-40C_3v0: 1.76910673, fs_-40C_3v3: 1.77522783, fs_-40C_3v6: 1.7808735299400027, fs_27C_3v0: 1.7728808600000001,
          fs_27C_3v3: 1.77789544, fs_27C_3v6: 1.78259753, fs_85C_3v0: 1.7761821696665023, fs_85C_3v3: 1.78058981, fs_85C_3v6: 1.78475851, sf_-40C_3v0: 1.7714092700000001, sf_-40C_3v3: 1.77765788, sf_-40C_3v6: 1.7833744274251475,
          sf_27C_3v0: 1.77540148, sf_27C_3v3: 1.78049605, sf_27C_3v6: 1.7852507, sf_85C_3v0: 1.7791025, sf_85C_3v3: 1.7835715699999999, sf_85C_3v6: 1.78778508, ss_-40C_3v0: 1.76873095, ss_-40C_3v3: 1.77502314,
          ss_-40C_3v6: 1.78074924, ss_27C_3v0: 1.77275527, ss_27C_3v3: 1.77786946, ss_27C_3v6: 1.7826248, ss_85C_3v0: 1.77624539, ss_85C_3v3: 1.7807236800000001, ss_85C_3v6: 1.784933455, tt_-40C_3v0: 1.77023268,
          tt_-40C_3v3: 1.7764135749999999, tt_-40C_3v6: 1.7820932, tt_27C_3v0: 1.774098, tt_27C_3v3: 1.77915048, tt_27C_3v6: 1.78387785, tt_85C_3v0: 1.77757318, tt_85C_3v3: 1.78201002, tt_85C_3v6: 1.7862003}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 1.7718146645682125, ff_-40C_3v3: 1.7778882055148324, ff_-40C_3v6: 1.783520565869245, ff_27C_3v0: 1.775521560840495, ff_27C_3v3: 1.78051110769965, ff_27C_3v6: 1.7852093064290726,
          ff_85C_3v0: 1.77898746947577, ff_85C_3v3: 1.7833816316130902, ff_85C_3v6: 1.78755068040182, fs_-40C_3v0: 1.769177531289525, fs_-40C_3v3: 1.7752875794213574, fs_-40C_3v6: 1.7809272038548074, fs_27C_3v0: 1.772935271988565,
          fs_27C_3v3: 1.7779431823657499, fs_27C_3v6: 1.7826415253631198, fs_85C_3v0: 1.77623128258785, fs_85C_3v3: 1.7806307161288824, fs_85C_3v6: 1.7847964107365375, sf_-40C_3v0: 1.7715236122589, sf_-40C_3v3: 1.7777517918656525,
          sf_-40C_3v6: 1.78345614364438, sf_27C_3v0: 1.7754888859252298, sf_27C_3v3: 1.78057142990827, sf_27C_3v6: 1.7853187956889802, sf_85C_3v0: 1.77917655011706, sf_85C_3v3: 1.7836333766879275, sf_85C_3v6: 1.7878450023859525,
          ss_-40C_3v0: 1.7688230957035098, ss_-40C_3v3: 1.7750971334596175, ss_-40C_3v6: 1.7808136444596199, ss_27C_3v0: 1.7728232362981724, ss_27C_3v3: 1.7779272909873851, ss_27C_3v6: 1.7826769873043276,
          ss_85C_3v0: 1.77630219183509, ss_85C_3v3: 1.780773493586665, ss_85C_3v6: 1.7849790156618826, tt_-40C_3v0: 1.770325713604945, tt_-40C_3v3: 1.7764899348469325, tt_-40C_3v6: 1.78216174340629, tt_27C_3v0: 1.774168986441585,
          tt_27C_3v3: 1.7792115411872702, tt_27C_3v6: 1.7839339299502353, tt_85C_3v0: 1.77763536627643, tt_85C_3v3: 1.782062974285175, tt_85C_3v6: 1.786249434653465}
        fail: []
  isfet_column/row_switch_injection:
    row: f849c322007b399b
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 2.5536500025680198e-05, ff_-40C_3v3: 2.7842999905658417e-05, ff_-40C_3v6: 1.5222950011661851e-05, ff_27C_3v0: 5.575039985217245e-05, ff_27C_3v3: 8.361059977701757e-05, ff_27C_3v6: 5.644361822376709e-05,
          ff_85C_3v0: 0.00022316738235161893, ff_85C_3v3: 0.00015145623555312682, ff_85C_3v6: 0.0001977302397371261, fs_-40C_3v0: 2.493515038892724e-05, fs_-40C_3v3: 2.016319999853522e-05, fs_-40C_3v6: 2.000000032253979e-05,
          fs_27C_3v0: 4.4950599686899295e-05, fs_27C_3v3: 6.280350017817682e-05, fs_27C_3v6: 8.347730018343213e-05, fs_85C_3v0: 0.00457701049993986, fs_85C_3v3: 0.00010988450016569118, fs_85C_3v6: 0.0001749689677588151,
          sf_-40C_3v0: 2.8616000014025644e-05, sf_-40C_3v3: 1.999999987845058e-05, sf_-40C_3v6: 2.5924000279786696e-05, sf_27C_3v0: 6.594855017638679e-05, sf_27C_3v3: 0.00013502550011423864, sf_27C_3v6: 6.0090000086887585e-05,
          sf_85C_3v0: 0.00011243424991036477, sf_85C_3v3: 0.0002721635001812217, sf_85C_3v6: 0.00010861482824253699, ss_-40C_3v0: 1.4829200090105132e-05, ss_-40C_3v3: 3.005660031973889e-05, ss_-40C_3v6: 2.000000032253979e-05,
          ss_27C_3v0: 5.7765499938966514e-05, ss_27C_3v3: 0.00010951479989529389, ss_27C_3v6: 3.651144986349664e-05, ss_85C_3v0: 9.291260005817037e-05, ss_85C_3v3: 0.00021152549978253887, ss_85C_3v6: 7.099859988812796e-05,
          tt_-40C_3v0: 4.3119049886186644e-05, tt_-40C_3v3: 2.8892699788229947e-05, tt_-40C_3v6: 2.2745950456481978e-05, tt_27C_3v0: 0.00010529374971923744, tt_27C_3v3: 4.561364974620119e-05, tt_27C_3v6: 9.13920001899271e-05,
          tt_85C_3v0: 0.00022596794968521294, tt_85C_3v3: 9.956419999568311e-05, tt_85C_3v6: 0.0001475602000589049}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.00043129134974506655, ff_-40C_3v3: 0.0002195591504161598, ff_-40C_3v6: 0.00034487809985606077, ff_27C_3v0: 0.0011971597384530241, ff_27C_3v3: 0.0006563184498098451, ff_27C_3v6: 0.0008364761501233886,
          ff_85C_3v0: 0.0020078406004486737, ff_85C_3v3: 0.0030201635987658904, ff_85C_3v6: 0.0020331355456981726, fs_-40C_3v0: 0.0004041064665116778, fs_-40C_3v3: 0.00022972297220036353, fs_-40C_3v6: 0.0003716706178380491,
          fs_27C_3v0: 0.0010715719995779693, fs_27C_3v3: 0.0006182502003682089, fs_27C_3v6: 0.001144441799993956, fs_85C_3v0: 0.01945331340014178, fs_85C_3v3: 0.002714747233678594, fs_85C_3v6: 0.0023457084714628706,
          sf_-40C_3v0: 0.0003280082780943161, sf_-40C_3v3: 0.0005057341234682156, sf_-40C_3v6: 0.00021478149214715359, sf_27C_3v0: 0.0010859834498333498, sf_27C_3v3: 0.0004563306998939254, sf_27C_3v6: 0.0010754711001759176,
          sf_85C_3v0: 0.005273346250111999, sf_85C_3v3: 0.01043845754944428, sf_85C_3v6: 0.002288476999900979, ss_-40C_3v0: 0.00019479079993445225, ss_-40C_3v3: 0.00037716870116000223, ss_-40C_3v6: 0.00021325949983719283,
          ss_27C_3v0: 0.0009603019912596267, ss_27C_3v3: 0.0007020383900879779, ss_27C_3v6: 0.0011114001003953433, ss_85C_3v0: 0.018294581650035724, ss_85C_3v3: 0.010861680650009475, ss_85C_3v6: 0.0025029819243904683,
          tt_-40C_3v0: 0.00015430317668041482, tt_-40C_3v3: 0.0003672884001382215, tt_-40C_3v6: 0.0002027623060563144, tt_27C_3v0: 0.00032280218631441926, tt_27C_3v3: 0.0013287224502889217, tt_27C_3v6: 0.0005967345004798119,
          tt_85C_3v0: 0.005389773748643023, tt_85C_3v3: 0.0023565049995788456, tt_85C_3v6: 0.00212866910009879}
        fail: []
  isfet_column/scan_read_error:
    row: 3c67a7222e46da0e
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.0007499999998827889, ff_-40C_3v3: 0.00109999999997612, ff_-40C_3v6: 0.0014800000003312164, ff_27C_3v0: 0.001629999999863685, ff_27C_3v3: 0.0016500000001862247, ff_27C_3v6: 0.002329999999606258,
          ff_85C_3v0: 0.0013899999999900103, ff_85C_3v3: 0.0020499999999756824, ff_85C_3v6: 0.0017699999999010174, fs_-40C_3v0: 0.0015399999999665681, fs_-40C_3v3: 0.001970000000017791, fs_-40C_3v6: 0.002009999999774692,
          fs_27C_3v0: 0.0015200000000881175, fs_27C_3v3: 0.0015399999999665681, fs_27C_3v6: 0.0019600000000785656, fs_85C_3v0: 0.0020800000002374475, fs_85C_3v3: 0.0024299999998866895, fs_85C_3v6: 0.0026100000001250123,
          sf_-40C_3v0: 0.0002700000001354397, sf_-40C_3v3: 0.0006999999997425732, sf_-40C_3v6: 0.001220000000135002, sf_27C_3v0: 0.0004499999999296733, sf_27C_3v3: 0.0009599999999387876, sf_27C_3v6: 0.0015900000001067838,
          sf_85C_3v0: 0.001789999999779468, sf_85C_3v3: 0.0012400000000134526, sf_85C_3v6: 0.0017100000002656657, ss_-40C_3v0: 0.00043000000005122274, ss_-40C_3v3: 0.0011400000001771105, ss_-40C_3v6: 0.0015200000000881175,
          ss_27C_3v0: 0.0011800000001560562, ss_27C_3v3: 0.0015200000000881175, ss_27C_3v6: 0.002070000000298222, ss_85C_3v0: 0.0011099999999153454, ss_85C_3v3: 0.0015700000002283332, ss_85C_3v6: 0.0016199999999244596,
          tt_-40C_3v0: 0.0009000000000813912, tt_-40C_3v3: 0.0011900000003173261, tt_-40C_3v6: 0.0020499999999756824, tt_27C_3v0: 0.0009999999999177334, tt_27C_3v3: 0.0013840460595382353, tt_27C_3v6: 0.001289999999709579,
          tt_85C_3v0: 0.0013600000001723345, tt_85C_3v3: 0.0017199999997608018, tt_85C_3v6: 0.0015100000001488922}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.0006400000001072215, ff_-40C_3v3: 0.00134999999978902, ff_-40C_3v6: 0.001629999999863685, ff_27C_3v0: 0.0013399999998497947, ff_27C_3v3: 0.0016499999997421355, ff_27C_3v6: 0.0018300000004245476,
          ff_85C_3v0: 0.0008099999999622298, ff_85C_3v3: 0.00109999999997612, ff_85C_3v6: 0.0011500000001163357, fs_-40C_3v0: 0.000780000000144554, fs_-40C_3v3: 0.0012699999998311284, fs_-40C_3v6: 0.0015499999999057934,
          fs_27C_3v0: 0.0015099999999268476, fs_27C_3v3: 0.0014154044496450524, fs_27C_3v6: 0.002273982537381869, fs_85C_3v0: 0.008986910602803988, fs_85C_3v3: 0.0017652982662319516, fs_85C_3v6: 0.0020647893053116206,
          sf_-40C_3v0: 0.00019160792219530265, sf_-40C_3v3: 0.0005100000000091143, sf_-40C_3v6: 0.0017400000000833415, sf_27C_3v0: 0.0004352361500092883, sf_27C_3v3: 0.0006099999998454564, sf_27C_3v6: 0.0012447348192168306,
          sf_85C_3v0: 0.006625132999982242, sf_85C_3v3: 0.0046774291573292714, sf_85C_3v6: 0.0009867176764544183, ss_-40C_3v0: 0.0004731965999038579, ss_-40C_3v3: 0.0008999999998593466, ss_-40C_3v6: 0.0019599999996344764,
          ss_27C_3v0: 0.0004600000000909432, ss_27C_3v3: 0.0012900000001536682, ss_27C_3v6: 0.0016400000002469994, ss_85C_3v0: 0.012094549100005736, ss_85C_3v3: 0.0068013984808601435, ss_85C_3v6: 0.0019500000001393403,
          tt_-40C_3v0: 0.0005100000000091143, tt_-40C_3v3: 0.0010022386001118377, tt_-40C_3v6: 0.0009768383000263725, tt_27C_3v0: 0.0011900000000952815, tt_27C_3v3: 0.0015100000001488922, tt_27C_3v6: 0.0016800000000039006,
          tt_85C_3v0: 0.0038475156354245144, tt_85C_3v3: 0.0019600000000785656, tt_85C_3v6: 0.0017599999999617921}
        fail: []
  isfet_column/scan_step_error:
    row: 204a81ff7eae5e9a
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: -0.008009299945099801, ff_-40C_3v3: -0.008497950565111712, ff_-40C_3v6: -0.009308715761358055, ff_27C_3v0: -0.009308715761358055, ff_27C_3v3: -0.010289175999478317, ff_27C_3v6: -0.009648105844273225,
          ff_85C_3v0: -0.009761235871907914, ff_85C_3v3: -0.01053429105921655, ff_85C_3v6: -0.011043376183161868, fs_-40C_3v0: -0.009497265807700828, fs_-40C_3v3: -0.010289175999478317, fs_-40C_3v6: -0.009949785918239584,
          fs_27C_3v0: -0.00974238086743906, fs_27C_3v3: -0.009893220904011457, fs_27C_3v6: -0.010100625953979314, fs_85C_3v0: -0.011043376182329201, fs_85C_3v3: -0.012061546430219838, fs_85C_3v6: -0.012344371498884676,
          sf_-40C_3v0: -0.007046115211983839, sf_-40C_3v3: -0.007404360298512991, sf_-40C_3v6: -0.007460925313040878, sf_27C_3v0: -0.007838025404593996, sf_27C_3v3: -0.008629935597215255, sf_27C_3v6: -0.008881335657884293,
          sf_85C_3v0: -0.008743065624428059, sf_85C_3v3: -0.009007035688224363, sf_85C_3v6: -0.009440700793461598, ss_-40C_3v0: -0.007108965227153874, ss_-40C_3v3: -0.008290545513467418, ss_-40C_3v6: -0.009817800885303374,
          ss_27C_3v0: -0.007875735413531704, ss_27C_3v3: -0.009327570766659576, ss_27C_3v6: -0.01019490097714515, ss_85C_3v0: -0.00914530572209138, ss_85C_3v3: -0.010157190968218544, ss_85C_3v6: -0.010251465991384379,
          tt_-40C_3v0: -0.007486065318995649, tt_-40C_3v3: -0.0077374653796646875, tt_-40C_3v6: -0.008755635627555325, tt_27C_3v0: -0.008950470674395916, tt_27C_3v3: -0.00968581585319983, tt_27C_3v6: -0.008919045666822,
          tt_85C_3v0: -0.009786375877862685, tt_85C_3v3: -0.010609711077924633, tt_85C_3v6: -0.009736095865398031}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: -1.3298378166040514, ff_-40C_3v3: -1.3286469978615378, ff_-40C_3v6: -1.3274243760175386, ff_27C_3v0: -1.335670298021141, ff_27C_3v3: -1.3339984876150623, ff_27C_3v6: -1.3332317174283959,
          ff_85C_3v0: -1.3389636388213888, ff_85C_3v3: -1.337153558381432, ff_85C_3v6: -1.3365753382411194, fs_-40C_3v0: -1.3275752160543886, fs_-40C_3v3: -1.3262553657339193, fs_-40C_3v6: -1.3251114954556997,
          fs_27C_3v0: -1.3341184352011148, fs_27C_3v3: -1.3323141072054456, fs_27C_3v6: -1.3313964969824954, fs_85C_3v0: -1.3382388211266583, fs_85C_3v3: -1.3355194579848462, fs_85C_3v6: -1.3340236276210171,
          sf_-40C_3v0: -1.331107386912611, sf_-40C_3v3: -1.3295989865460767, sf_-40C_3v6: -1.328655159444958, sf_27C_3v0: -1.3368015982958337, sf_27C_3v3: -1.3354314679628887, sf_27C_3v6: -1.3342624576792694,
          sf_85C_3v0: -1.3358263693104222, sf_85C_3v3: -1.335078493346542, sf_85C_3v6: -1.3343755877066266, ss_-40C_3v0: -1.32858049604192, ss_-40C_3v3: -1.3272645040565134, ss_-40C_3v6: -1.3255891555721933,
          ss_27C_3v0: -1.3351549278957098, ss_27C_3v3: -1.3335836775140053, ss_27C_3v6: -1.332565507267236, ss_85C_3v0: -1.338800228781556, ss_85C_3v3: -1.337234963284828, ss_85C_3v6: -1.33594683808832,
          tt_-40C_3v0: -1.3291213264301383, tt_-40C_3v3: -1.3281031561828027, tt_-40C_3v6: -1.3268712958831808, tt_27C_3v0: -1.3354314679631663, tt_27C_3v3: -1.3339859176115243, tt_27C_3v6: -1.3327289173065027,
          tt_85C_3v0: -1.3386996687571817, tt_85C_3v3: -1.3355571679937839, tt_85C_3v6: -1.3359719780942747}
        fail: []
  isfet_column/select_overlap_time:
    row: c9a482c2f8e87955
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.0006000000010719653, ff_-40C_3v3: 0.0004999999997368221, ff_-40C_3v6: 0.0004999999997368221, ff_27C_3v0: 0.0009000000050773949, ff_27C_3v3: 0.0007999999968033578, ff_27C_3v6: 0.0028699999998077486,
          ff_85C_3v0: 0.002900000000555236, ff_85C_3v3: 0.0028499999998876646, ff_85C_3v6: 0.00280000000268954, fs_-40C_3v0: 0.0, fs_-40C_3v3: 0.004709999999394365, fs_-40C_3v6: 0.004700000000301685, fs_27C_3v0: 0.0,
          fs_27C_3v3: 0.0008000000002728047, fs_27C_3v6: 0.0011000000008087873, fs_85C_3v0: 0.005020000000757752, fs_85C_3v3: 0.005000000004307115, fs_85C_3v6: 0.0049000000029719715, sf_-40C_3v0: 0.003800000002163184,
          sf_-40C_3v3: 0.0011000000008087873, sf_-40C_3v6: 0.0005999999941330714, sf_27C_3v0: 0.0009999999994736442, sf_27C_3v3: 0.0007999999968033578, sf_27C_3v6: 0.0013000000034790737, sf_85C_3v0: 0.001799999996277002,
          sf_85C_3v3: 0.001900000004551039, sf_85C_3v6: 0.0034000000002920583, ss_-40C_3v0: 0.0007000000024071085, ss_-40C_3v3: 0.0006999999954682146, ss_-40C_3v6: 0.0011000000008087873, ss_27C_3v0: 0.0013999999996100465,
          ss_27C_3v3: 0.0006000000010719653, ss_27C_3v6: 0.0028299999999675807, ss_85C_3v0: 0.0028600000007150683, ss_85C_3v3: 0.002730000000367161, ss_85C_3v6: 0.0027000000013543968, tt_-40C_3v0: 0.0009999999994736442,
          tt_-40C_3v3: 0.0004000000053405728, tt_-40C_3v6: 0.0009999999994736442, tt_27C_3v0: 0.0013000000034790737, tt_27C_3v3: 0.000899999998138501, tt_27C_3v6: 0.0028100000000474967, tt_85C_3v0: 0.002900000004024683,
          tt_85C_3v3: 0.00280000000268954, tt_85C_3v6: 0.00280000000268954}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.0009999999994736442, ff_-40C_3v3: 0.002299999999483271, ff_-40C_3v6: 0.0022000000016175747, ff_27C_3v0: 0.002300000002952718, ff_27C_3v3: 0.0035000000050966484, ff_27C_3v6: 0.0021999999981481277,
          ff_85C_3v0: 0.005100000005642258, ff_85C_3v3: 0.005000000004307115, ff_85C_3v6: 0.0049000000029719715, fs_-40C_3v0: 0.0031000000066949696, fs_-40C_3v3: 0.0029199999987405967, fs_-40C_3v6: 0.002900000000555236,
          fs_27C_3v0: 0.00302000000007574, fs_27C_3v3: 0.0029299999995680004, fs_27C_3v6: 0.002900000000555236, fs_85C_3v0: 0.00302000000007574, fs_85C_3v3: 0.002900000004024683, fs_85C_3v6: 0.00280000000268954,
          sf_-40C_3v0: 0.0013000000034790737, sf_-40C_3v3: 0.0021000000002824315, sf_-40C_3v6: 0.0038300000011759483, sf_27C_3v0: 0.002300000002952718, sf_27C_3v3: 0.0022000000016175747, sf_27C_3v6: 0.00409999999922972,
          sf_85C_3v0: 0.0022000000016175747, sf_85C_3v3: 0.0041299999999772075, sf_85C_3v6: 0.00409999999922972, ss_-40C_3v0: 0.004800000001636828, ss_-40C_3v3: 0.0035999999994928977, ss_-40C_3v6: 0.0021000000002824315,
          ss_27C_3v0: 0.0036299999993730236, ss_27C_3v3: 0.0018000000032158958, ss_27C_3v6: 0.005000000004307115, ss_85C_3v0: 0.0026000000000192536, ss_85C_3v3: 0.0035000000050966484, ss_85C_3v6: 0.00346000000005231,
          tt_-40C_3v0: 0.001399999997875323, tt_-40C_3v3: 0.00457999999991382, tt_-40C_3v6: 0.0016000000005456094, tt_27C_3v0: 0.0049000000029719715, tt_27C_3v3: 0.004800000001636828, tt_27C_3v6: 0.004600000005905436,
          tt_85C_3v0: 0.003700000000828041, tt_85C_3v3: 0.0035999999994928977, tt_85C_3v6: 0.0022000000016175747}
        fail: []
  isfet_column/total_quiescent_current:
    row: 6dc9579284da3da3
    views:
      schematic:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 2.7780482820890327, ff_-40C_3v3: 2.8149106875478127, ff_-40C_3v6: 2.850546059796536, ff_27C_3v0: 2.798266947876773, ff_27C_3v3: 2.8298077046035095, ff_27C_3v6: 2.8609245454933143,
          ff_85C_3v0: 2.8195602141137854, ff_85C_3v3: 2.848442051537982, ff_85C_3v6: 2.877133991304132, fs_-40C_3v0: 2.9687824120512802, fs_-40C_3v3: 3.0134423868510414, fs_-40C_3v6: 3.0567150963389325,
          fs_27C_3v0: 2.9339368650025737, fs_27C_3v3: 2.9702470701738655, fs_27C_3v6: 3.005971176734359, fs_85C_3v0: 2.927199391939536, fs_85C_3v3: 2.959327823230865, fs_85C_3v6: 2.991186750225049, sf_-40C_3v0: 2.714743956645499,
          sf_-40C_3v3: 2.751809522334148, sf_-40C_3v6: 2.786179913294202, sf_27C_3v0: 2.7487789467967363, sf_27C_3v3: 2.779783848749204, sf_27C_3v6: 2.809803474956513, sf_85C_3v0: 2.7787375825890197, sf_85C_3v3: 2.8071364653775075,
          sf_85C_3v6: 2.835114337545, ss_-40C_3v0: 2.882612344584201, ss_-40C_3v3: 2.925617877876214, ss_-40C_3v6: 2.9665351150374715, ss_27C_3v0: 2.8712200368843233, ss_27C_3v3: 2.9062867385299507, ss_27C_3v6: 2.940361061980838,
          ss_85C_3v0: 2.875750026564588, ss_85C_3v3: 2.9068680022585607, ss_85C_3v6: 2.9374914263461105, tt_-40C_3v0: 2.8262302943268676, tt_-40C_3v3: 2.86599785762973, tt_-40C_3v6: 2.9041486592088193,
          tt_27C_3v0: 2.832368567894669, tt_27C_3v3: 2.865588633201672, tt_27C_3v6: 2.8981472326628444, tt_85C_3v0: 2.845669595894, tt_85C_3v3: 2.87562169309565, tt_85C_3v6: 2.9052430053055}
        fail: []
      extracted:
        run: 4
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 2.809300334631217, ff_-40C_3v3: 2.849378435093067, ff_-40C_3v6: 2.8875739288855486, ff_27C_3v0: 2.8176331262105685, ff_27C_3v3: 2.85077675307143, ff_27C_3v6: 2.883408197943705,
          ff_85C_3v0: 2.8345910985193425, ff_85C_3v3: 2.8646375667521378, ff_85C_3v6: 2.8944583536884716, fs_-40C_3v0: 2.9645120319778764, fs_-40C_3v3: 3.0106653456868924, fs_-40C_3v6: 3.0551296225200995,
          fs_27C_3v0: 2.9254868795337687, fs_27C_3v3: 2.962407542914998, fs_27C_3v6: 2.9986729724895067, fs_85C_3v0: 2.918971137561847, fs_85C_3v3: 2.951478985840428, fs_85C_3v6: 2.9837032171915263, sf_-40C_3v0: 2.7443012335138417,
          sf_-40C_3v3: 2.7842274090541865, sf_-40C_3v6: 2.8218077928548135, sf_27C_3v0: 2.7669278345877206, sf_27C_3v3: 2.799932955144924, sf_27C_3v6: 2.83153680545356, sf_85C_3v0: 2.7932401569884195, sf_85C_3v3: 2.822868654519607,
          sf_85C_3v6: 2.8519719000412076, ss_-40C_3v0: 2.8828999483024815, ss_-40C_3v3: 2.927883385695166, ss_-40C_3v6: 2.970593088564039, ss_27C_3v0: 2.865954912444983, ss_27C_3v3: 2.901960323434878, ss_27C_3v6: 2.9367072670408776,
          ss_85C_3v0: 2.8702053429614267, ss_85C_3v3: 2.901807958219461, ss_85C_3v6: 2.932852948161137, tt_-40C_3v0: 2.8439558811066803, tt_-40C_3v3: 2.8865665356764136, tt_-40C_3v6: 2.9269129451681786,
          tt_27C_3v0: 2.8404739807485013, tt_27C_3v3: 2.8749591772291865, tt_27C_3v6: 2.9086329908387842, tt_85C_3v0: 2.8509585793389016, tt_85C_3v3: 2.881761025966175, tt_85C_3v6: 2.912168026475177}
        fail: []
  isfet_column/unselected_drift:
    row: e841ea554e9acd9e
    views:
      schematic:
        run: 6
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.003816399908912123, ff_-40C_3v3: 0.004171909105716644, ff_-40C_3v6: 0.005004878645561934, ff_27C_3v0: 0.0021113780579071102, ff_27C_3v3: 0.0036442893118442256, ff_27C_3v6: 0.0030723720038267235,
          ff_85C_3v0: 0.0019762992550182014, ff_85C_3v3: 0.002903440183096505, ff_85C_3v6: 0.0033642760815670173, fs_-40C_3v0: null, fs_-40C_3v3: null, fs_-40C_3v6: null, fs_27C_3v0: 0.0016080318985562973,
          fs_27C_3v3: 0.0023520419778136257, fs_27C_3v6: 0.006087860934955587, fs_85C_3v0: 0.003179987290007618, fs_85C_3v3: 0.0024457884335028846, fs_85C_3v6: 0.0025504561959434698, sf_-40C_3v0: 0.0012095382932211035,
          sf_-40C_3v3: 0.0026903766863529306, sf_-40C_3v6: 0.002188334176760513, sf_27C_3v0: 0.0025473004783545835, sf_27C_3v3: 0.0033201216912673542, sf_27C_3v6: 0.0054904375534318315, sf_85C_3v0: 0.004368899486145468,
          sf_85C_3v3: 0.002280964655382935, sf_85C_3v6: 0.0044328028568805375, ss_-40C_3v0: 0.0014302950803516674, ss_-40C_3v3: 0.002216891749507055, ss_-40C_3v6: 0.00379491355632798, ss_27C_3v0: 0.003207242956367479,
          ss_27C_3v3: 0.0027690133991230296, ss_27C_3v6: 0.001900345699521272, ss_85C_3v0: 0.003940000315134016, ss_85C_3v3: 0.0032378718408808313, ss_85C_3v6: 0.00392797942700296, tt_-40C_3v0: 0.002793329112202877,
          tt_-40C_3v3: 0.0025793465182214047, tt_-40C_3v6: 0.0030213305537558524, tt_27C_3v0: 0.0022417672826701793, tt_27C_3v3: 0.0038227830364853644, tt_27C_3v6: 0.00214489611694554, tt_85C_3v0: 0.002522311364127041,
          tt_85C_3v3: 0.005515196035610282, tt_85C_3v6: 0.003349078891896951}
        fail: [fs_-40C_3v0, fs_-40C_3v3, fs_-40C_3v6]
        errors: {fs_-40C_3v0: 'SimError: /work/runs/char2/build/sim/col_hold_fs_-40C_3v0/col_hold_fs_-40C_3v0.cir: ngspice exited 1: Error: The operating point could not be simulated successfully. | doAnalyses:
            TRAN:  Timestep too ', fs_-40C_3v3: 'SimError: /work/runs/char2/build/sim/col_hold_fs_-40C_3v3/col_hold_fs_-40C_3v3.cir: ngspice exited 1: Error: The operating point could not be simulated successfully.
            | doAnalyses: TRAN:  Timestep too ', fs_-40C_3v6: 'SimError: /work/runs/char2/build/sim/col_hold_fs_-40C_3v6/col_hold_fs_-40C_3v6.cir: ngspice exited 1: Error: The operating point could not
            be simulated successfully. | doAnalyses: TRAN:  Timestep too '}
      extracted:
        run: 5
        design: 1710512e45d8e79c
        values: {ff_-40C_3v0: 0.004947784760147087, ff_-40C_3v3: null, ff_-40C_3v6: 0.009489134811554414, ff_27C_3v0: 0.004329166834011641, ff_27C_3v3: 0.0071317190927821204, ff_27C_3v6: 0.004927784313104558,
          ff_85C_3v0: 0.0091224679458507, ff_85C_3v3: 0.009008619318273969, ff_85C_3v6: 0.006886807988514567, fs_-40C_3v0: null, fs_-40C_3v3: null, fs_-40C_3v6: null, fs_27C_3v0: 0.005807192751147543, fs_27C_3v3: 0.00792604788661474,
          fs_27C_3v6: 0.006894467342497874, fs_85C_3v0: 0.009221388466740492, fs_85C_3v3: 0.007966000860031757, fs_85C_3v6: 0.006141126245318985, sf_-40C_3v0: 0.004282787506588191, sf_-40C_3v3: null, sf_-40C_3v6: 0.008684556708903625,
          sf_27C_3v0: 0.005911459640814014, sf_27C_3v3: 0.00913106666361637, sf_27C_3v6: 0.008277690326739605, sf_85C_3v0: 0.015804262644478963, sf_85C_3v3: 0.014493207103525309, sf_85C_3v6: 0.014583675006099158,
          ss_-40C_3v0: 0.0035598394859434578, ss_-40C_3v3: null, ss_-40C_3v6: 0.0033373557938200485, ss_27C_3v0: 0.004956802686678572, ss_27C_3v6: 0.0066187718550998415, ss_85C_3v0: 0.016070733398926722,
          ss_85C_3v3: 0.013294514206065281, ss_85C_3v6: 0.014259076251533552, tt_-40C_3v0: 0.0034229895483073895, tt_-40C_3v3: 0.005241926263631029, tt_-40C_3v6: 0.00619628147723857, tt_27C_3v0: 0.004402084055817423,
          tt_27C_3v3: 0.007022771370511768, tt_27C_3v6: 0.007176487927622919, tt_85C_3v0: 0.012038318846467097, tt_85C_3v3: 0.012718127934423302, tt_85C_3v6: 0.009544958809555158}
        fail: [ff_-40C_3v3, fs_-40C_3v0, fs_-40C_3v3, fs_-40C_3v6, sf_-40C_3v3, ss_-40C_3v3]
        errors: {ff_-40C_3v3: 'SimError: /work/runs/char2/build/sim/col_hold_ff_-40C_3v3_pex/col_hold_ff_-40C_3v3_pex.cir: ngspice exited 1: doAnalyses: TRAN:  Timestep too small; time = 4.5002, timestep
            = 2.5e-14: trouble with nod', fs_-40C_3v0: 'SimError: /work/runs/char2/build/sim/col_hold_fs_-40C_3v0_pex/col_hold_fs_-40C_3v0_pex.cir: ngspice exited 1: Error: The operating point could not
            be simulated successfully. | doAnalyses: TRAN:  Times', fs_-40C_3v3: 'SimError: /work/runs/char2/build/sim/col_hold_fs_-40C_3v3_pex/col_hold_fs_-40C_3v3_pex.cir: ngspice exited 1: Error: The
            operating point could not be simulated successfully. | doAnalyses: TRAN:  Times', fs_-40C_3v6: 'SimError: /work/runs/char2/build/sim/col_hold_fs_-40C_3v6_pex/col_hold_fs_-40C_3v6_pex.cir: ngspice
            exited 1: Error: The operating point could not be simulated successfully. | doAnalyses: TRAN:  Times', sf_-40C_3v3: 'SimError: /work/runs/char2/build/sim/col_hold_sf_-40C_3v3_pex/col_hold_sf_-40C_3v3_pex.cir:
            ngspice exited 1: doAnalyses: TRAN:  Timestep too small; time = 0.5002, timestep = 2.5e-14: trouble with nod', ss_-40C_3v3: 'SimError: /work/runs/char2/build/sim/col_hold_ss_-40C_3v3_pex/col_hold_ss_-40C_3v3_pex.cir:
            ngspice exited 1: Error: The operating point could not be simulated successfully. | doAnalyses: TRAN:  Times'}
  isfet_column/unselected_drift_mc:
    row: 7f0db2003393d62b
    views:
      schematic:
        run: 1
        design: 1710512e45d8e79c
        values: {mc_ff_85C_3v6: 0.19820488588044272, mc_tt_85C_3v3: 0.19601390247103537}
        fail: []
      extracted:
        run: 1
        design: 1710512e45d8e79c
        values: {mc_ff_85C_3v6: null, mc_tt_85C_3v3: null}
        fail: [mc_ff_85C_3v6, mc_tt_85C_3v3]
        errors: {mc_ff_85C_3v6: 'SimError: /work/runs/char2/build/sim/col_hold_mc_ff_85C_3v6_20261219_pex/col_hold_mc_ff_85C_3v6_20261219_pex.cir: ngspice exited 1: doAnalyses: TRAN:  Timestep too small;
            time = 12.0002, timestep = 2.', mc_tt_85C_3v3: 'SimError: /work/runs/char2/build/sim/col_hold_mc_tt_85C_3v3_20261227_pex/col_hold_mc_tt_85C_3v3_20261227_pex.cir: ngspice exited 1: doAnalyses:
            TRAN:  Timestep too small; time = 8.5002, timestep = 2.5'}
  isfet_diff/leakage_drift_mc:
    row: 38a340026a358c9b
    views:
      schematic:
        run: 3
        design: 1710512e45d8e79c
        values: {mc_ff_85C_3v6: 0.29652999517748596, mc_tt_85C_3v3: 0.30619574794846083}
        fail: []
      extracted:
        run: 3
        design: 1710512e45d8e79c
        values: {mc_ff_85C_3v6: 0.23554447004137744, mc_tt_85C_3v3: 0.2487914118147919}
        fail: []
  isfet_pixel/hold_endpoint_drift_mc:
    row: 87ef58d717ffc76b
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 1.0354142175389278, mc_fs_85C_3v6: 1.0386531002364903, mc_sf_85C_3v0: 1.0084257651694317, mc_ss_85C_3v0: 1.014393918011352, mc_tt_85C_3v3: 1.0271081712217622}
        fail: [mc_ff_85C_3v6, mc_fs_85C_3v6, mc_sf_85C_3v0, mc_ss_85C_3v0, mc_tt_85C_3v3]
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 0.971035132259992, mc_fs_85C_3v6: 0.9841865992122224, mc_sf_85C_3v0: 0.9420770354686094, mc_ss_85C_3v0: 0.956565287606017, mc_tt_85C_3v3: 0.9717057243445091}
        fail: []
  isfet_pixel/ph_linearity_error:
    row: 51b643affd07f9c7
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 1.0826610731194086, mc_fs_85C_3v6: 1.1909571971354838, mc_sf_85C_3v0: 1.0872888020936449, mc_ss_85C_3v0: 1.1759803988889452, mc_tt_85C_3v3: 1.091029253201011}
        fail: []
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 1.028089380215478, mc_fs_85C_3v6: 1.1536336796065196, mc_sf_85C_3v0: 1.1613883924773776, mc_ss_85C_3v0: 1.267155677766456, mc_tt_85C_3v3: 1.1117739877312154}
        fail: []
  isfet_pixel/ph_retention:
    row: 97dce6c13fa25bae
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 0.7567619841530248, mc_fs_85C_3v6: 0.824945641055454, mc_sf_85C_3v0: 0.7516734703353696, mc_ss_85C_3v0: 0.8285903703703988, mc_tt_85C_3v3: 0.7742555471601584}
        fail: []
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 0.6800342275360622, mc_fs_85C_3v6: 0.7553508833530127, mc_sf_85C_3v0: 0.701332567773213, mc_ss_85C_3v0: 0.7801587805182049, mc_tt_85C_3v3: 0.7151294739354968}
        fail: []
  isfet_pixel/ph_sensitivity_error:
    row: 4d6dd55165359fee
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: -1.2310383295512175, mc_fs_85C_3v6: -1.3694203516838943, mc_sf_85C_3v0: -1.2360650402547062, mc_ss_85C_3v0: -1.3738545117022658, mc_tt_85C_3v3: -1.2701774234230028}
        fail: []
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: -2.2664684111335247, mc_fs_85C_3v6: -2.4220722262239125, mc_sf_85C_3v0: -2.3499137732583053, mc_ss_85C_3v0: -2.5028135082601697, mc_tt_85C_3v3: -2.356060498918444}
        fail: []
  isfet_pixel/powerup_drift_mc:
    row: cc8991e70c38e1f8
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 5.4088418978162665, mc_tt_85C_3v3: 4.291928101658678}
        fail: [mc_ff_85C_3v6, mc_tt_85C_3v3]
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 5.547531266420525, mc_tt_85C_3v3: 4.36813691091018}
        fail: [mc_ff_85C_3v6, mc_tt_85C_3v3]
  isfet_pixel/powerup_drift_mc_datasheet_reset:
    row: 304b75fabf4870bb
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 0.18888100364032206, mc_tt_85C_3v3: 0.20054711252033428}
        fail: []
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 0.17069547006929928, mc_tt_85C_3v3: 0.19389351197775315}
        fail: []
  isfet_pixel/reset_after_hold_drift_mc:
    row: 288c32e625c06cf3
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 2.871887671892746, mc_tt_85C_3v3: 2.063854491325751}
        fail: [mc_ff_85C_3v6, mc_tt_85C_3v3]
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 2.948986716951779, mc_tt_85C_3v3: 2.042550759059269}
        fail: [mc_ff_85C_3v6, mc_tt_85C_3v3]
  isfet_pixel/reset_after_hold_drift_mc_datasheet_reset:
    row: c577de1dfb811a79
    views:
      schematic:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 0.17767776534217047, mc_tt_85C_3v3: 0.18435464974571708}
        fail: []
      extracted:
        run: 7
        design: 120c75437f551c7b
        values: {mc_ff_85C_3v6: 0.15902437233590763, mc_tt_85C_3v3: 0.17198356206674492}
        fail: []
