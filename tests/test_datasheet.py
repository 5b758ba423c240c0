"""The datasheet's tables (athalf/datasheet.py) on small typed-in runs (tests/cases/datasheet)."""
import pytest

from athalf import datasheet as ds

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "datasheet"
BW = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 3, "max": 6, "unit": "MHz",
      "about": "Closed-loop bandwidth (model)"}
DUTY = {"name": "duty", "figure": "dcc.duty_error_pct", "max": 1.0, "unit": "%", "about": "Duty |x - 50 %|",
        "samples": 2, "corners": ["tt"]}
PM = {"name": "phase_margin", "figure": "model.phase_margin_deg", "min": 55, "unit": "deg",
      "about": "Phase margin (model)"}
RANGE = {"name": "duty_range_low", "figure": "dcc.range_low_pct", "unit": "%", "about": "Range",
         "stretch": True, "corners": ["tt"]}


def test_margin_each_side():
    assert ds.margin(4.5, BW) == pytest.approx(1.5)    # nearer the top: 6 - 4.5
    assert ds.margin(3.5, BW) == pytest.approx(0.5)    # nearer the bottom: 3.5 - 3
    assert ds.margin(7.0, BW) == pytest.approx(-1.0)   # outside: negative
    assert ds.margin(0.4, DUTY) == pytest.approx(0.6)
    assert ds.margin(1.0, RANGE) is None
    assert ds.status(7.0, BW) == "MISSED" and ds.status(5.0, BW) == "met"


def test_worst_in_both_orders():
    a, b = (0.3, "%", "tt", 1), (1.2, "%", "tt", 2)
    assert ds.worst_of([a, b], DUTY) == b
    assert ds.worst_of([b, a], DUTY) == b
    lo, hi = (3.1, "MHz", "tt", None), (5.5, "MHz", "tt", None)
    assert ds.worst_of([lo, hi], BW) == lo and ds.worst_of([hi, lo], BW) == lo
    with pytest.raises(ValueError):
        ds.worst_of([a], RANGE)


def test_values_and_log_known_answer():
    values = ds.read_values(CASES / "values.csv")
    assert ("duty", "tt sample 2", 0.258, "%") in values
    figures = ds.parse_log((CASES / "model_tt.log").read_text(), "model_tt")
    assert figures == {"op_band": 7.0, "op_vctrl_v": 0.818, "bandwidth_mhz": 4.6}
    assert ds.where_label("tt sample 4") == ("tt", None, 4)
    assert ds.where_label("ss_hot_sample_12") == ("ss_hot", None, 12)
    assert ds.where_label("ff_cold") == ("ff_cold", None, None)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(tmp_path / "values.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit\nduty,tt,1.0x,%\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(bad)
    bad.write_text("name,corner,value\nduty,tt,1.0\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(bad)
    with pytest.raises(ds.DatasheetError):
        ds.parse_log("bandwidth_mhz = four\n", "log")
    with pytest.raises(ds.DatasheetError):
        ds.where_label("typical")
    with pytest.raises(ds.DatasheetError):
        ds.read_logs(tmp_path / "spec")
    with pytest.raises(ds.DatasheetError):
        ds.figure({"model": {"tt": {}}}, "model", "tt", "op_band")
    with pytest.raises(ds.DatasheetError):
        ds.fill("no markers here", "rows", "| a |", "run")


def test_rows_table_worst_sample_and_operating_point():
    values = ds.read_values(CASES / "values.csv")
    logs = {"model": {c: {"op_band": 7, "op_vctrl_v": 0.8} for c in ds.CORNERS},
            "dcc": {"tt_sample_1": {}, "tt_sample_2": {}}}
    table = ds.rows_table(values, {"bandwidth": BW, "duty": DUTY, "duty_range_low": RANGE}, logs)
    lines = table.splitlines()
    duty = [line for line in lines if line.startswith("| Duty")]
    assert len(duty) == 1 and "tt sample 1 (worst of 2)" in duty[0] and "MISSED" in duty[0]
    assert duty[0].startswith("| Duty \\|x - 50 %\\| (`duty`) |")   # a bar in a row's words is escaped
    bw_ss = [line for line in lines if "| ss_hot |" in line][0]
    assert "| 3.2 |" in bw_ss and "| 0.2 |" in bw_ss and "band 7" in bw_ss
    rng = [line for line in lines if line.startswith("| Range")][0]
    assert "34.979 to 36.5" in rng


def test_fill_replaces_between_markers():
    start, end = ds.markers("rows")
    text = f"intro\n{start}\nold table\n{end}\ntail\n"
    out = ds.fill(text, "rows", "| new |", "the run")
    assert "old table" not in out and "| new |" in out and "the run" in out and out.endswith("tail\n")


def test_jitter_and_lock_tables_known_answer():
    budget = {f"share_{s}_pct": 20.0 for s in ds.JITTER_SOURCES}
    budget.update({f"jitter_{s}_fs": 200.0 + k for k, s in enumerate(ds.JITTER_SOURCES)})
    budget.update(jitter_rms_ps=0.5123, pn_100k_dbc_hz=-100, pn_1m_dbc_hz=-110, pn_10m_dbc_hz=-130)
    table = ds.jitter_table({"budget": {"tt": budget}})
    assert "| oscillator | 20.00 | 203.0 |" in table and "| 512.3 |" in table
    assert "-110.0 dBc/Hz at 1 MHz" in table
    del budget["jitter_pump_fs"]
    with pytest.raises(ds.DatasheetError):
        ds.jitter_table({"budget": {"tt": budget}})
    loop = {c: {"band": 7, "vctrl_final_v": 0.8, "cycles_run": 90, "static_phase_error_ps": 13.5,
                "static_phase_error_raw_ps": 13.5, "rest_offset_ps": 11.9, "lock_wander_ps": 0.75,
                "ref_spur_dbc": -91.3, "f_lock_ppm": 7.2, "tau_lag_ps": 64.5, "tau_lead_ps": 67.5,
                "pok_share": 1.0} for c in ds.CORNERS}
    loop["tt"]["power_mw"] = 14.105
    loop["ff_cold"]["tau_lag_ps"] = 55.5
    model = {c: {"sampler_tau_lag_ps": 67.5, "sampler_tau_lead_ps": 66.0} for c in ds.CORNERS}
    model["ff_cold"]["sampler_tau_lag_ps"] = 55.5
    lines = ds.lock_table({"loop": loop, "model": model}).splitlines()
    assert any(line.startswith("| supply power (mW) | 14.105 | - | - |") for line in lines)
    assert "| lock sampler's threshold, feedback late (ps; the sampler bench on transistors at this corner, the model bench's block parameters) | 67.5 | 67.5 | 55.5 |" in lines
    assert "| lock sampler's threshold, feedback early (ps; the same run) | 66 | 66 | 66 |" in lines
    del loop["tt"]["pok_share"]
    with pytest.raises(ds.DatasheetError):
        ds.lock_table({"loop": loop, "model": model})
    loop["tt"]["pok_share"] = 1.0
    del loop["ss_hot"]["rest_offset_ps"]
    with pytest.raises(ds.DatasheetError):
        ds.lock_table({"loop": loop, "model": model})
    loop["ss_hot"]["rest_offset_ps"] = 11.9
    del model["ss_hot"]["sampler_tau_lead_ps"]
    with pytest.raises(ds.DatasheetError, match="model at ss_hot"):
        ds.lock_table({"loop": loop, "model": model})


def test_unlocked_table_known_answer():
    logic = {"cold_start_search_f_min_ghz": 2.3759, "cold_start_search_f_max_ghz": 2.502,
             "cold_start_search_f_min_pct": -1.01, "cold_start_search_f_max_pct": 4.25,
             "cold_start_close_f_ghz": 2.4065, "cold_start_close_f_pct": 0.27,
             "cold_start_pullin_f_min_ghz": 2.312, "cold_start_pullin_f_max_ghz": 2.4074,
             "cold_start_pullin_f_min_pct": -3.67, "cold_start_pullin_f_max_pct": 0.31}
    for case, f in (("cal_fail_high", 2.6125), ("cal_fail_low", 2.225), ("cal_fail_reach", 2.4931)):
        logic[f"{case}_fail_f_ghz"], logic[f"{case}_fail_pct"] = f, (f / 2.4 - 1) * 100
    table = ds.unlocked_table({"logic": {"tt": logic}})
    assert "| 2.3759 to 2.5020 | -1.01 to +4.25 |" in table
    assert "band 0; scaled table) | 2.2250 | -7.29 |" in table
    del logic["cal_fail_low_fail_pct"]
    with pytest.raises(ds.DatasheetError):
        ds.unlocked_table({"logic": {"tt": logic}})


def band_logs():
    """The band table's logs: the model bench's lock point and the loop bench's fits typed in,
    the model bench's band ends at each corner from tests/cases/datasheet/ends_tt.log (a real
    run's figures, of the ends bench: the same lines as the model bench prints), with ss_hot's
    and ff_cold's ends moved so that a row read from the wrong corner or end shows."""
    ends = ds.parse_log((CASES / "ends_tt.log").read_text(), "ends_tt")
    lock = {"op_band": 7.0, "op_vctrl_v": 0.818, "op_kvco_mhz_per_v": 183.2, "bandwidth_mhz": 4.66,
            "phase_margin_deg": 59.9}
    end_keys = [k for k in ends if k.startswith("end_")]
    model = {c: {**lock, **{k: ends[k] for k in end_keys}} for c in ds.CORNERS}
    model["ss_hot"]["end_hi_bandwidth_mhz"] = 2.17
    model["ff_cold"]["end_lo_phase_margin_deg"] = 56.8
    loop = {c: {"band": 7.0, "vctrl_final_v": 0.811, "step_fit_bw_mhz": 4.11, "step_fit_pm_deg": 61.6,
                "model_step_fit_bw_mhz": 4.53, "model_step_fit_pm_deg": 61.7} for c in ds.CORNERS}
    return {"model": model, "loop": loop}


def test_band_table_takes_the_ends_from_the_model_bench():
    logs = band_logs()
    assert logs["model"]["tt"]["end_lo_vctrl_v"] == 0.71029
    lines = ds.band_table(logs).splitlines()
    assert "| tt | 7 | 0.818 | 183.2 | 4.66 | 59.9 | lock point (model) |" in lines
    assert "| tt | 7 | 0.710 | 189.5 | 4.80 | 59.6 | band's low vctrl end for a lock (model) |" in lines
    assert "| tt | 7 | 1.020 | 158.2 | 4.01 | 61.3 | band's high vctrl end for a lock (model) |" in lines
    assert "| ss_hot | 7 | 1.020 | 158.2 | 2.17 | 61.3 | band's high vctrl end for a lock (model) |" in lines
    assert "| ff_cold | 7 | 0.710 | 189.5 | 4.80 | 56.8 | band's low vctrl end for a lock (model) |" in lines
    assert len(lines) == 2 + 3 * 5


def test_band_table_fails_when_a_figure_or_a_corner_is_missing():
    logs = band_logs()
    del logs["model"]["tt"]["end_hi_kvco_mhz_per_v"]
    with pytest.raises(ds.DatasheetError, match="end_hi_kvco_mhz_per_v"):
        ds.band_table(logs)
    logs = band_logs()
    del logs["model"]["ff_cold"]
    with pytest.raises(ds.DatasheetError, match="model"):
        ds.band_table(logs)


# The whole datasheet on the synthetic run (tests/cases/datasheet/run, written by make_run.py
# there) and the typed-in records beside it (tests/cases/datasheet/doc, pending).
import shutil

RUN = CASES / "run"
DOC = CASES / "doc"
PENDING = CASES / "pending"


def block(text, name):
    return text.split(f"<!-- datasheet {name}:")[1].split(f"<!-- end of datasheet {name} -->")[0]


@pytest.fixture(scope="module")
def written():
    return ds.write(ds.DATASHEET.read_text(), RUN, DOC, PENDING)


def test_every_block_is_filled_and_names_the_runs_commit(written):
    assert "Not generated yet" not in written
    assert "9c8dffc" not in written
    for name in ("rows", "band", "vco", "notmet", "vth"):
        assert "Generated from the clean-clone CI run (.ci/run) of commit 0123456." in block(written, name)
    for name in ds.RECORD_BLOCKS:
        assert f"Generated from {ds.RECORD_WORDS}." in block(written, name)
    run = block(written, "run")
    assert "commit 0123456789abcdef0123456789abcdef01234567" in run
    assert "SIGNOFF OPEN for the whole IP" in run and "3116 s (51.9 minutes)" in run


def test_notmet_gives_the_duty_rows_worst_counts_and_seeds(written):
    notmet = block(written, "notmet")
    whole, drawn = notmet.split("signoff/athalf_dcc.toml)")[0], notmet.split("signoff/athalf_dcc.toml)")[1]
    assert "worst 4.643 % at ss_hot sample 1 against 1 %, 8 of the 18 samples over 1 %" in whole
    assert "ss_hot 4.643 / 0.967 / 1.203 / 1.082 / 1.737 / 1.510" in whole
    assert "sample k with mismatch seed k at every corner" in whole
    assert "4 attempts" in whole and "dcc-mismatch-notes" not in whole
    assert "`duty_stretch` (<= 0.5) is missed too" in whole
    assert "worst 2.424 % at ff_cold sample 3 against 1 %, 4 of the 18 samples over 1 %" in drawn
    assert "`circuit_lf_resistor_length`" in notmet and "`ci_cpu_minutes`, `ci_wall_minutes`" in notmet


def test_vth_range_and_its_worst_sample(written):
    vth = block(written, "vth")
    assert "0.410 to 0.950 % over the 18 runs, the most at ss_hot sample 5" in vth


def test_vth_missing_in_one_sample_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    log = run / "signoff" / "athalf" / "spec" / "dcc" / "ff_cold_sample_4" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if "shift_50mv" not in l) + "\n")
    with pytest.raises(ds.DatasheetError, match="ff_cold_sample_4 printed no duty_vth_shift_50mv_pct"):
        ds.tables(run, DOC, PENDING)


def test_conditions_give_the_verdicts_and_the_crossed_corners(written):
    cond = block(written, "conditions")
    assert "**Not signed off.**" in cond and "SIGNOFF OPEN for the whole IP" in cond
    assert "+60 to +61 % at ff_hot (ib_cp 32 uA against 20 uA, beyond" in cond
    assert "-36 % at ss_cold (ib_cp 12.8 uA against 20 uA, beyond" in cond
    assert "`ss_cold, pump: Error: BenchError: vctrl parked from 1.3 V has not settled" in cond
    assert "ff_hot, bias" not in cond and "which names no commit" in cond


def test_conditions_signed_off_when_both_pass():
    corners = (DOC / "corners.md").read_text()
    words = ds.conditions_block({"athalf": "SIGNOFF PASS", "athalf_dcc": "SIGNOFF PASS"}, corners, {"bandwidth": BW})
    assert words.startswith("**Signed off.**") and "Only SIGNOFF PASS" not in words
    words = ds.conditions_block({"athalf": "SIGNOFF PASS", "athalf_dcc": "SIGNOFF OPEN"}, corners, {"bandwidth": BW})
    assert words.startswith("**Not signed off.**")


def test_conditions_name_the_rows_held_at_temperature_points():
    corners = (DOC / "corners.md").read_text()
    verdicts = {"athalf": "SIGNOFF OPEN", "athalf_dcc": "SIGNOFF OPEN"}
    words = ds.conditions_block(verdicts, corners, {"bandwidth": BW, "duty": DUTY})
    assert "three corners in the table only" in words and "no row is held at a fast process hot" in words
    assert "The datasheet's figures do not cover those corners." in words
    rows = {"bandwidth": dict(BW, at={"temp": [-40, 27, 125]}), "duty": DUTY,
            "phase_margin": dict(PM, at={"temp": [-40, 27, 125]}), "hot": dict(BW, name="hot", at={"temp": 125})}
    words = ds.conditions_block(verdicts, corners, rows)
    assert ("and besides `bandwidth` and `phase_margin` at -40, 27 and 125 C; `hot` at 125 C at each of "
            "those corners") in words
    assert "only those rows are held at a fast process hot or a slow process cold" in words
    assert "figures other than those rows at their temperature points do not cover those corners" in words


def test_band_words_flag_only_the_end_outside_row_3(written):
    words = block(written, "band_words")
    ss = [line for line in words.splitlines() if line.startswith("- ss_hot")][0]
    assert "At the band's high vctrl end (1.094 V) Kvco is 70.0 MHz/V against 140.3" in ss
    assert "the model gives 2.16 MHz" in ss
    for c in ("tt", "ff_cold"):
        line = [x for x in words.splitlines() if x.startswith(f"- {c}:")][0]
        assert "outside row 3" not in line
    assert "runs 4.74 to 4.85 MHz and its phase margin 56.8 to 57.9" in words    # ff_cold's own
    assert "gives 4.11 / 3.66 / 4.17 MHz against the model's lock-point bandwidth of 4.66 / 4.37 / 4.85" in words
    assert "(-11.8 / -16.2 / -14.1 %)" in words and "differs from it by -9.3 / -9.2 / -14.2 %" in words
    assert "(<= 20 % on the step; 4.9 / 4.6 / 8.6 % here) allows" in words


def test_open_block_names_the_farthest_lock_and_the_end(written):
    words = block(written, "open")
    assert "+13.7 ppm off 2.40 GHz at ff_cold" in words and "check by 6.3 ppm" in words
    assert "the ss_hot loop at the band's high vctrl end (2.16 MHz" in words
    assert "tt loop" not in words


def test_cold_start_and_lock_words_from_the_logs(written):
    words = block(written, "cold_start")
    assert "lock came 8.96 / 8.97 / 8.98 us after bias enable" in words
    assert "0.545 / 0.110 / 0.745 us before lock" in words
    assert "locked 10.400 us after the reset's release (the cold start 9.000 us)" in words
    lock = block(written, "lock")
    # the thresholds of the model bench at each corner, not the loop bench's stand-ins
    assert "| lock sampler's threshold, feedback late (ps; the sampler bench on transistors at this corner, the model bench's block parameters) | 67.5 | 73.5 | 55.5 |" in lock
    assert "| lock sampler's threshold, feedback early (ps; the same run) | 66 | 72 | 54 |" in lock


def test_record_blocks_quote_their_records(written):
    acq = block(written, "acquisition")
    assert "`make acquire` at commit abc1234" in acq and "Start: band 7, vctrl and C1 at the park" in acq
    assert "27.7 MHz" in acq and "from 555 ns" in acq and "at 180 reference cycles" in acq
    assert "-10.2 ppm" in acq
    pkg = block(written, "package")
    assert "| reference spur (dBc) | -92.9 | -55.0 |" in pkg
    assert "| supply ripple at the macro's pins, peak to peak (mV) | - | 393.7 |" in pkg
    assert "31.75 ps against row 2's <= 40 ps (8.2 ps inside)" in pkg and "sideband" in pkg
    power = block(written, "power_source")
    assert "| **sum** | | 7.8549 | **14.1388** | 100 |" in power and "| 45 |" not in power
    assert "Run: `python3 -m athalf.characterise --one power_tt` at commit 3e47e0f" in power
    assert "kvco typed in" in block(written, "kvco_source")
    duty = block(written, "duty_source")
    assert "which ran:\n\n- tt nominal: typed in\n- tt sample 4: typed in\n" in duty
    assert "Sample 4 is typed in" not in duty


def test_the_committed_records_parse():
    """The real records that the datasheet quotes are in the shape that the generator reads."""
    rows = {r["name"]: r for r in ds.limits(ds.ROOT / "signoff" / "athalf.limits.toml")}
    char = ds.doc_text(ds.DOC / "characterisation.md")
    assert "make acquire" in ds.acquisition_block(ds.doc_text(ds.DOC / "acquisition.md"))
    assert "| reference spur (dBc) |" in ds.package_block(ds.doc_text(ds.DOC / "package_spur.md"), rows)
    for heading in ("Kvco against vctrl", "The pump's currents and mismatch over its output range",
                    "Power by block at tt", "The duty sweep, uncorrected beside corrected"):
        assert "Source:" in ds.characterisation_block(char, heading, table=True)
    words = ds.conditions_block({"athalf": "SIGNOFF OPEN", "athalf_dcc": "SIGNOFF OPEN"},
                                ds.doc_text(ds.DOC / "corners.md"), rows)
    assert "at ff_hot" in words and "at ss_cold" in words


def test_a_missing_or_garbled_record_or_marker_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "ci-run.txt").write_text("commit = unknown\n")
    with pytest.raises(ds.DatasheetError, match="40 hex"):
        ds.tables(run, DOC, PENDING)
    (run / "ci-run.txt").unlink()
    with pytest.raises(ds.DatasheetError, match="ci-run.txt is missing"):
        ds.tables(run, DOC, PENDING)
    shutil.copy(RUN / "ci-run.txt", run / "ci-run.txt")
    (run / "ci-athalf_dcc.log").write_text("Traceback\n")
    with pytest.raises(ds.DatasheetError, match="not signoff's verdict"):
        ds.tables(run, DOC, PENDING)
    shutil.copy(RUN / "ci-athalf_dcc.log", run / "ci-athalf_dcc.log")
    text = ds.DATASHEET.read_text()
    start, end = ds.markers("vth")
    with pytest.raises(ds.DatasheetError, match="vth"):
        ds.write(text.replace(start, ""), run, DOC, PENDING)
    stray = text + "\n<!-- datasheet nosuch: generated -->\n<!-- end of datasheet nosuch -->\n"
    with pytest.raises(ds.DatasheetError, match="nosuch"):
        ds.write(stray, run, DOC, PENDING)
    doc = tmp_path / "doc"
    shutil.copytree(DOC, doc)
    (doc / "package_spur.md").write_text((doc / "package_spur.md").read_text().replace("| -55 |", "| n/a |"))
    with pytest.raises(ds.DatasheetError, match="ref_spur_dbc"):
        ds.tables(run, doc, PENDING)
    (doc / "acquisition.md").write_text("Generated by `make acquire` at commit abc1234; do not edit.\n")
    with pytest.raises(ds.DatasheetError, match="Start:"):
        ds.acquisition_block((doc / "acquisition.md").read_text())


def test_main_takes_no_free_text_label():
    assert ds.main(["the clean-clone CI run at 9c8dffc"]) == 2


def test_cold_start_says_no_lock_where_the_model_did_not_lock():
    logs = {"model": {c: {"cold_locked": 1, "cold_start_us": 9.0, "cold_settle_10ps_us": 8.5}
                      for c in ds.CORNERS},
            "logic": {"tt": {"edge_code0_lock_us": 10.4, "cold_start_lock_us": 9.0,
                             "pump_quarter_lock_delay_us": 0.54, "pump_dead_phase_run_max": 10,
                             "pump_dead_track_f_pct": 0.271, "pump_dead_fail_us": 51.84}}}
    logs["model"]["ss_hot"] = {"cold_locked": 0, "cold_start_us": 12.2}
    words = ds.cold_start_block(logs)
    assert "lock came 9.00 / no lock in 12.20 / 9.00 us" in words
    assert "from 8.500 / - / 8.500 us" in words and "0.500 / - / 0.500 us before lock" in words
    del logs["model"]["tt"]["cold_locked"]
    with pytest.raises(ds.DatasheetError, match="cold_locked"):
        ds.cold_start_block(logs)


def test_vth_and_farthest_lock_pick_their_worst_in_both_orders():
    runs = {"tt_sample_1": {"duty_vth_shift_50mv_pct": 0.9}, "ss_hot_sample_2": {"duty_vth_shift_50mv_pct": 0.3}}
    for order in (runs, dict(reversed(list(runs.items())))):
        words = ds.vth_block({"dcc": order})
        assert "0.300 to 0.900 % over the 2 runs, the most at tt sample 1" in words
    loop = {c: {"step_fit_bw_mhz": 4.0, "model_step_fit_bw_mhz": 4.4, "f_lock_ppm": 1.0} for c in ds.CORNERS}
    loop["ss_hot"]["f_lock_ppm"], loop["ff_cold"]["f_lock_ppm"] = -15.0, 13.7
    model = {c: {"op_vctrl_v": 0.8, "op_kvco_mhz_per_v": 180, "bandwidth_mhz": 4.5, "phase_margin_deg": 60,
                 **{f"end_{t}_{n}": v for t in ("lo", "hi") for n, v in
                    (("vctrl_v", 0.7), ("kvco_mhz_per_v", 170), ("bandwidth_mhz", 4.4), ("phase_margin_deg", 59))}}
             for c in ds.CORNERS}
    rows = {"bandwidth": {"min": 3, "max": 6}, "phase_margin": {"min": 55}}
    for order in (loop, dict(reversed(list(loop.items())))):
        words = ds.open_block({"loop": order, "model": model}, rows)
        assert "-15.0 ppm off 2.40 GHz at ss_hot" in words and "check by 5.0 ppm" in words
        assert "vctrl end" not in words   # every end inside row 3
    loop["ss_hot"]["f_lock_ppm"] = -21.0
    assert "outside the loop bench's own 20 ppm check by 1.0 ppm" in ds.open_block({"loop": loop, "model": model}, rows)


# Row 3 at temperature points: values.csv names a point 'CORNER temp=T', its log stands in the
# run folder CORNER_temp_T (signoff's names).
TEMPS = (-40, 27, 125)
AT_ROWS = {"bandwidth": dict(BW, at={"temp": list(TEMPS)}), "phase_margin": dict(PM, at={"temp": list(TEMPS)})}


def temp_logs():
    """The model bench at each corner's three temperatures: each point's band and vctrl its own
    (band 10 * corner index + temperature index), bandwidth 4.5 and phase margin 60 but where
    the tests move them."""
    model = {}
    for k, c in enumerate(ds.CORNERS):
        for j, t in enumerate(TEMPS):
            model[f"{c}_temp_{t}"] = {"op_band": 10 * k + j, "op_vctrl_v": 0.7 + 0.01 * j,
                                      "op_kvco_mhz_per_v": 180.0 + j, "op_icp_gain_ua": 110.0 + k,
                                      "r_kohm": 11.0 + 0.5 * j, "bandwidth_mhz": 4.5, "phase_margin_deg": 60.0}
    return {"model": model}


def test_rows_table_takes_each_corners_worst_temperature_in_both_orders():
    logs = temp_logs()
    values = [("bandwidth", f"{c} temp={t}", 4.5, "MHz") for c in ds.CORNERS for t in TEMPS]
    values += [("phase_margin", f"{c} temp={t}", 60.0, "deg") for c in ds.CORNERS for t in TEMPS]
    moved = {("bandwidth", "ss_hot temp=27"): 3.2, ("bandwidth", "ss_hot temp=125"): 5.7,   # 3.2: 0.2 inside
             ("bandwidth", "tt temp=-40"): 5.9, ("phase_margin", "ff_cold temp=125"): 55.5,
             ("phase_margin", "ff_cold temp=-40"): 58.0}
    values = [(n, w, moved.get((n, w), v), u) for n, w, v, u in values]
    for order in (values, values[::-1]):
        lines = ds.rows_table(order, AT_ROWS, logs).splitlines()
        line = lambda name, corner: [x for x in lines if f"(`{name}`) | {corner}" in x][0]
        ss = line("bandwidth", "ss_hot, 27 C (worst of 3)")
        assert "| 3.2 | MHz | 3 to 6 | 0.2 | met |" in ss and "band 11 (the logic's search), vctrl 0.710 V" in ss
        tt = line("bandwidth", "tt, -40 C (worst of 3)")
        assert "| 5.9 | MHz | 3 to 6 | 0.1 | met |" in tt and "band 0 " in tt
        ff = line("phase_margin", "ff_cold, 125 C (worst of 3)")
        assert "| 55.5 | deg | >= 55 | 0.5 | met |" in ff and "band 22 " in ff
        assert len([x for x in lines if "worst of 3" in x]) == 6


def test_rows_table_at_a_temperature_point_with_no_log_fails():
    logs = temp_logs()
    del logs["model"]["ss_hot_temp_27"]
    values = [("bandwidth", "ss_hot temp=27", 3.2, "MHz"), ("bandwidth", "ss_hot temp=125", 4.0, "MHz")]
    with pytest.raises(ds.DatasheetError, match="ss_hot, 27 C"):
        ds.rows_table(values, {"bandwidth": AT_ROWS["bandwidth"]}, logs)


def test_rows_from_their_points_logs_when_a_point_voided(written):
    """The synthetic run: values.csv holds no value of rows 3 (ss_hot at -40 C voided), so each
    corner's line gives the worst of its points from the logs, and the words name the void."""
    rows = block(written, "rows")
    lines = [x for x in rows.splitlines() if "(`bandwidth`)" in x or "(`phase_margin`)" in x]
    assert [x.split(" | ")[1] for x in lines] == [
        "tt, -40 C (worst of 3)", "ss_hot, 125 C (worst of the 2 points that gave figures; no figure at -40 C)",
        "ff_cold, 125 C (worst of 3)", "tt, 125 C (worst of 3)",
        "ss_hot, 27 C (worst of the 2 points that gave figures; no figure at -40 C)", "ff_cold, 125 C (worst of 3)"]
    assert "| 6.12 | MHz | 3 to 6 | -0.12 | MISSED |" in lines[2] and "| 54.6 | deg | >= 55 | -0.4 | MISSED |" in lines[5]
    assert "band 5 (the logic's search), vctrl 0.785 V" in lines[1]
    assert "not measured" not in "\n".join(lines)
    assert ("Row `bandwidth`, missed: 6.12 MHz at fast transistors, 1.89 V, 125 °C, against at most 6; met at "
            "the other seven points that gave figures; no figure at slow transistors, 1.71 V, -40 °C.") in rows
    notmet = block(written, "notmet")
    assert ("(`phase_margin`), in the whole IP's configuration (signoff/athalf.toml): missed: 54.60 deg at fast "
            "transistors, 1.89 V, 125 °C, against at least 55; met at the other seven points that gave figures; "
            "no figure at slow transistors, 1.71 V, -40 °C (judged at temperature points") in notmet
    assert "no figure in this run" not in notmet
    assert notmet.count('table "Row 3 at each temperature (model bench)", gives each point') == 2


def test_rows_table_names_a_corner_whose_points_all_voided():
    logs = temp_logs()
    voided = {"model": {f"ss_hot_temp_{t}": "Error: bench model: X: y" for t in TEMPS}}
    voided["model"]["tt_temp_27"] = "Error: bench model: X: y"
    logs["model"]["tt_temp_-40"]["bandwidth_mhz"] = 3.3
    table = ds.rows_table([], {"bandwidth": AT_ROWS["bandwidth"]}, logs, voided)
    assert ("| ss_hot, -40, 27 and 125 C | no figure (voided) | MHz | 3 to 6 | - | no figure |") in table
    assert "| tt, -40 C (worst of the 2 points that gave figures; no figure at 27 C) | 3.3 | MHz |" in table
    assert "| ff_cold, -40 C (worst of 3) | 4.5 |" in table
    assert ("Row `bandwidth`, met at the five points that gave figures (nearest a limit 3.30 MHz at typical "
            "transistors, 1.8 V, -40 °C); no figure at typical transistors, 1.8 V, 27 °C, slow transistors, "
            "1.71 V, -40 °C, slow transistors, 1.71 V, 27 °C and slow transistors, 1.71 V, 125 °C.") in table
    # values.csv's figures, where signoff wrote them, are taken before the logs
    given = [("bandwidth", f"{c} temp={t}", 4.0, "MHz") for c in ds.CORNERS for t in TEMPS]
    assert "no figure" not in ds.rows_table(given, {"bandwidth": AT_ROWS["bandwidth"]}, logs, voided)


def test_temperature_table_known_figures_on_the_run(written):
    band = block(written, "band")
    head = ("| Corner | Temperature (C) | Band | vctrl (V) | Kvco (MHz/V) | Icp gain (uA) | R (kohm) "
            "| Bandwidth (MHz) | Phase margin (deg) | Status |")
    lines = band.splitlines()
    # the band table first, as it was, then the temperature table
    assert lines.index("| tt | 7 | 0.818 | 183.1 | 4.66 | 59.9 | lock point (model) |") < lines.index(
        "**Row 3 at each temperature (model bench)**") < lines.index(head)
    table = lines[lines.index(head) + 2:lines.index(head) + 11]
    assert table == [
        "| tt | -40 | 8 | 0.897 | 190.9 | 119.6 | 11.03 | 4.91 | 60.8 | met |",
        "| tt | 27 | 7 | 0.824 | 183.1 | 115.0 | 11.34 | 4.67 | 59.7 | met |",
        "| tt | 125 | 6 | 0.768 | 186.0 | 109.5 | 12.02 | 4.79 | 59.5 | met |",
        "| ss_hot | -40 | voided: BlockParamError: pok's levels on the lag (fb late) side do not fall from "
        "high to low within 2 readings: high to 93 ps, low from 105 ps | - | - | - | - | - | - | no figure |",
        "| ss_hot | 27 | 6 | 0.898 | 150.2 | 101.3 | 12.77 | 3.91 | 61.4 | met |",
        "| ss_hot | 125 | 5 | 0.785 | 140.3 | 95.8 | 13.53 | 3.50 | 62.6 | met |",
        "| ff_cold | -40 | 9 | 0.883 | 217.2 | 139.7 | 9.51 | 5.70 | 57.2 | met |",
        "| ff_cold | 27 | 8 | 0.852 | 211.1 | 136.4 | 9.78 | 5.57 | 57.0 | met |",
        "| ff_cold | 125 | 7 | 0.827 | 215.1 | 131.4 | 10.37 | 6.12 | 54.6 | missed (bandwidth, phase margin) |"]
    assert ("Over the 8 of 9 points that gave figures the model's bandwidth runs from 3.50 MHz at "
            "ss_hot, 125 C to 6.12 MHz at ff_cold, 125 C.") in band
    assert "at -40, 27 and 125 C at each corner" in band and "(3 to 6 MHz)" in band and "(>= 55 deg)" in band


def test_temperature_table_least_and_greatest_in_both_orders():
    logs = temp_logs()
    runs = logs["model"]
    runs["ff_cold_temp_-40"]["bandwidth_mhz"], runs["tt_temp_125"]["bandwidth_mhz"] = 3.1, 5.8
    runs["ss_hot_temp_27"]["phase_margin_deg"] = 54.9
    back = {"bandwidth": dict(AT_ROWS["bandwidth"], corners=list(ds.CORNERS[::-1]), at={"temp": list(TEMPS[::-1])}),
            "phase_margin": dict(AT_ROWS["phase_margin"], corners=list(ds.CORNERS[::-1]), at={"temp": list(TEMPS[::-1])})}
    for rows, first in ((AT_ROWS, "| tt | -40 |"), (back, "| ff_cold | 125 |")):
        for order in (runs, dict(reversed(list(runs.items())))):
            table = ds.temperature_table({"model": order}, {}, rows)
            assert "from 3.10 MHz at ff_cold, -40 C to 5.80 MHz at tt, 125 C." in table
            assert "Over the 9 of 9 points" in table
            lines = [x for x in table.splitlines() if x.startswith("| ") and x.split(" | ")[1].lstrip("-").isdigit()]
            assert lines[0].startswith(first) and len(lines) == 9
            assert "| ss_hot | 27 | 11 | 0.710 | 181.0 | 111.0 | 11.50 | 4.50 | 54.9 | missed (phase margin) |" in lines
            assert "| ff_cold | -40 | 20 | 0.700 | 180.0 | 112.0 | 11.00 | 3.10 | 60.0 | met |" in lines


def test_temperature_table_voided_points_give_their_error():
    logs = temp_logs()
    line = ("Error: bench model: NgspiceError: no operating point of the oscillator's deck at vctrl 0.898094 V "
            "or 1 mV either side: /tmp/runs/x/spec/model/ss_hot_temp_27/op/vco_lock/start_0_0.sp: exit 1: "
            "Error: 955.027 out of range for cosh | Error: 955.027 out of range for cosh")
    # a run that printed some figures before its error is voided all the same
    logs["model"]["ss_hot_temp_27"] = {"r_kohm": 12.769, "icp_gain_ua": 101.3}
    del logs["model"]["tt_temp_-40"]["bandwidth_mhz"]
    voided = {"model": {"ss_hot_temp_27": line, "tt_temp_-40": "Error: bench model: BlockParamError: a | b"}}
    table = ds.temperature_table(logs, voided, AT_ROWS)
    assert ("| ss_hot | 27 | voided: NgspiceError: no operating point of the oscillator's deck at vctrl "
            "0.898094 V or 1 mV either side: start_0_0.sp: exit 1: Error: 955.027 out of range for cosh "
            "| - | - | - | - | - | - | no figure |") in table
    assert "| tt | -40 | voided: BlockParamError: a | - |" in table   # the repeated messages cut
    assert "Over the 7 of 9 points" in table
    every = {"model": {w: "Error: bench model: X: y" for w in logs["model"]}}
    assert ds.temperature_table(logs, every, AT_ROWS).endswith("None of the 9 points gave figures.")


def test_void_text_shortens_and_escapes():
    assert ds.void_text("Error: bench model: BlockParamError: pok's levels") == "BlockParamError: pok's levels"
    long = "Error: bench model: ValueError: " + "word " * 60
    short = ds.void_text(long)
    assert short.startswith("ValueError: word word") and short.endswith("word ...")
    assert len(short) <= ds.VOID_WORDS + 4
    assert ds.void_text("Error: a|b") == "a\\|b"


def test_temperature_table_fails_on_a_missing_log_or_figure_or_points():
    logs = temp_logs()
    del logs["model"]["ff_cold_temp_27"]
    with pytest.raises(ds.DatasheetError, match="ff_cold, 27 C"):
        ds.temperature_table(logs, {}, AT_ROWS)
    logs = temp_logs()
    del logs["model"]["tt_temp_125"]["r_kohm"]
    with pytest.raises(ds.DatasheetError, match="tt_temp_125 printed no r_kohm"):
        ds.temperature_table(logs, {}, AT_ROWS)
    with pytest.raises(ds.DatasheetError, match="no at.temp"):
        ds.temperature_table(temp_logs(), {}, {"bandwidth": BW, "phase_margin": AT_ROWS["phase_margin"]})
    with pytest.raises(ds.DatasheetError, match="different points"):
        ds.temperature_table(temp_logs(), {}, {"bandwidth": AT_ROWS["bandwidth"],
                                                "phase_margin": dict(PM, at={"temp": [27, 125]})})


def test_run_with_a_garbled_or_missing_temperature_log_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    model = run / "signoff" / "athalf" / "spec" / "model"
    log = model / "tt_temp_-40" / "command.log"
    log.write_text(log.read_text().replace("bandwidth_mhz = 4.9056", "bandwidth_mhz = 4.9O56"))
    with pytest.raises(ds.DatasheetError, match="tt_temp_-40.*not a number"):
        ds.tables(run, DOC, PENDING)
    shutil.copy(RUN / "signoff" / "athalf" / "spec" / "model" / "tt_temp_-40" / "command.log", log)
    shutil.rmtree(model / "ff_cold_temp_125")
    with pytest.raises(ds.DatasheetError, match="no run at ff_cold, 125 C left a command.log"):
        ds.tables(run, DOC, PENDING)


def test_the_corrector_without_mismatch_at_slow_cold(written):
    words = block(written, "duty_crossed")
    assert ("Without mismatch it fails too at slow transistors, 1.71 V, -40 °C: 2.75 % off 50 % (the "
            "crossed-corner run of the drawn corrector, outside CI: `make dcc-corners`, doc/dcc-corners.md, "
            "its run of 2026-12-20 08:00 UTC on tree abc1234, extracted layout).") in words
    within = (DOC / "dcc-corners.md").read_text().replace("| duty_error_pct | 2.75 |", "| duty_error_pct | 0.75 |")
    words = ds.crossed_block(within, {"name": "duty", "max": 1.0})
    assert words.startswith("Without mismatch at slow transistors, 1.71 V, -40 °C it is 0.75 % off 50 %, "
                            "within the row's 1 %")
    with pytest.raises(ds.DatasheetError):
        ds.crossed_block(within.replace("| ss_cold |", "| ss_c |"), {"name": "duty", "max": 1.0})
    assert "Without mismatch" in ds.crossed_block(ds.doc_text(ds.DOC / "dcc-corners.md"), {"name": "duty", "max": 1.0})
