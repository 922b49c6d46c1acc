from pathlib import Path

import pytest

from kolpak import batch

CASES = Path(__file__).parent / "cases" / "devices"


def case(name):
    return (CASES / name).read_text()


def counting(count, tag):
    deck = case("counting.sp.in").replace("@COUNT@", str(count)).replace("@TAG@", str(tag))
    return batch.Run(f"count{tag}", deck, expect=("steps", "tag"))


# value parser

def test_parse_print_echo_and_meas_lines():
    text = "\n".join([
        "Circuit: * bench",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 220",
        "-i(vd) = 1.049922e-05",
        "i_packet_ua = 99.87",
        "tdel                =  6.000000e-10 targ=  1.800000e-09 trig=  1.200000e-09",
        "avg_g               =  6.030151e-01 from=  0.000000e+00 to=  1.005000e-08",
        "vgs_3 = -0",
        "Total elapsed time (seconds) = 0.047",
    ])
    values = batch.parse_values(text)
    assert values == {
        "-i(vd)": 1.049922e-05,
        "i_packet_ua": 99.87,
        "tdel": 6e-10,
        "avg_g": 6.030151e-01,
        "vgs_3": 0.0,
    }


def test_parse_ignores_text_without_values():
    assert batch.parse_values("Note: Simulation executed\n\nIndex   v-sweep\n") == {}


@pytest.mark.parametrize("line", [
    "droop_v = 0.1.2",
    "droop_v = 12mV",
    "droop_v = failed",
    "droop_v = nan",
    "droop_v = inf",
    "droop_v = 1.0e-03,2.0e-01",
])
def test_parse_garbled_number_fails(line):
    with pytest.raises(ValueError, match="droop_v"):
        batch.parse_values(f"tag = 1\n{line}\n")


def test_parse_conflicting_repeat_fails():
    with pytest.raises(ValueError, match="droop_v"):
        batch.parse_values("droop_v = 0.1\ndroop_v = 0.2\n")


# error markers

@pytest.mark.parametrize("line", [
    "Error on line 4 or its substitute:",
    "Error: measure  t_never  when(WHEN) : out of interval",
    "stimulus.sp:12: error: unexpected token",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-21: trouble with node \"out\"",
    "run simulation(s) aborted",
    "Unable to open file bench.inc",
    "Could not find include file bench.inc",
    "could not find a valid modelname",
    "Error: unknown subckt: xm d g 0 0 nokit_nmos w=10u l=2u",
    "Error: no such vector v(out)",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
    "    Simulation interrupted due to error!",
])
def test_error_lines_are_found(line):
    text = f"Circuit: * bench\n{line}\nvalue = 1\n"
    assert batch.find_error(text) == line.strip()


@pytest.mark.parametrize("line", [
    "hold_error_pct = 0.12",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting source stepping",
    "Circuit: * hold error bench",
])
def test_benign_lines_pass(line):
    assert batch.find_error(f"{line}\n") is None


# single runs

def test_run_one_returns_values(tmp_path):
    run = batch.Run("op", case("op_nmos.sp"), expect=("id_op",))
    result = batch.run_one(run, tmp_path / "op")
    assert result.name == "op"
    assert result.folder == tmp_path / "op"
    assert result.values["id_op"] == pytest.approx(10.5e-6, rel=0.05)
    assert "id_op" in (tmp_path / "op" / "ngspice.log").read_text()


def test_run_folder_holds_kit_spiceinit_with_one_thread(tmp_path):
    batch.run_one(batch.Run("op", case("op_nmos.sp")), tmp_path)
    kit = batch.spiceinit_path().read_text()
    local = (tmp_path / ".spiceinit").read_text()
    assert local.startswith(kit)
    assert "set num_threads=1" in local[len(kit):].splitlines()
    assert (tmp_path / "deck.sp").read_text() == case("op_nmos.sp")


def test_pdk_is_set_whatever_the_machine_default(tmp_path, monkeypatch):
    # the kit's .spiceinit loads its OSDI models through $PDK
    monkeypatch.setenv("PDK", "nokit")
    result = batch.run_one(batch.Run("op", case("op_nmos.sp")), tmp_path)
    assert result.values["id_op"] > 0


def test_extra_files_are_written_beside_the_deck(tmp_path):
    deck = "* included load\n.include load.inc\nvin in 0 1\n.control\nop\nprint i(vin)\n.endc\n.end\n"
    run = batch.Run("include", deck, files={"load.inc": "rload in 0 2k\n"})
    result = batch.run_one(run, tmp_path)
    assert result.values["i(vin)"] == pytest.approx(-0.5e-3)


def test_extra_file_outside_the_folder_is_refused(tmp_path):
    run = batch.Run("escape", case("op_nmos.sp"), files={"../load.inc": "rload in 0 2k\n"})
    with pytest.raises(ValueError, match="outside"):
        batch.run_one(run, tmp_path / "run")


@pytest.mark.parametrize("deck", [
    "syntax_error.sp",
    "prints_nothing.sp",
    "missing_vector.sp",
    "nokit_model.sp",
    "missing_lib.sp",
    "failed_measure.sp",
])
def test_failed_runs_raise_naming_run_and_folder(tmp_path, deck):
    folder = tmp_path / "bad"
    with pytest.raises(batch.BatchError) as caught:
        batch.run_one(batch.Run("bad_deck", case(deck)), folder)
    assert caught.value.run == "bad_deck"
    assert caught.value.folder == folder
    assert "bad_deck" in str(caught.value) and str(folder) in str(caught.value)


def test_garbled_value_in_log_fails(tmp_path):
    deck = "* garbled echo\nvin in 0 1\nrload in 0 1k\n.control\nop\necho \"droop_v = 0.1.2\"\n.endc\n.end\n"
    with pytest.raises(batch.BatchError, match="droop_v"):
        batch.run_one(batch.Run("garbled", deck), tmp_path)


def test_expected_value_missing_fails(tmp_path):
    run = batch.Run("op", case("op_nmos.sp"), expect=("id_op", "gm_op"))
    with pytest.raises(batch.BatchError, match="gm_op"):
        batch.run_one(run, tmp_path)


def test_time_limit_fails(tmp_path):
    with pytest.raises(batch.BatchError, match="limit"):
        batch.run_one(counting(10**8, 1), tmp_path, timeout=1.0)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(batch.BatchError, match="PDK_ROOT"):
        batch.run_one(batch.Run("op", case("op_nmos.sp")), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(batch.BatchError, match="ngspice"):
        batch.run_one(batch.Run("op", case("op_nmos.sp")), tmp_path / "run")


def test_unusable_run_name_fails(tmp_path):
    with pytest.raises(ValueError, match="run name"):
        batch.run_one(batch.Run("../op", case("op_nmos.sp")), tmp_path)


# pools

@pytest.mark.parametrize("counts", [(60000, 20000, 2000), (2000, 20000, 60000)])
def test_run_many_keeps_input_order(tmp_path, counts):
    runs = [counting(count, tag) for tag, count in enumerate(counts)]
    results = batch.run_many(runs, tmp_path, jobs=3)
    assert [result.name for result in results] == [run.name for run in runs]
    assert [result.values["steps"] for result in results] == list(counts)
    assert [result.values["tag"] for result in results] == [0, 1, 2]
    assert [result.folder for result in results] == [tmp_path / run.name for run in runs]


def test_run_many_raises_for_a_failed_run(tmp_path):
    runs = [counting(200, 0), batch.Run("bad_deck", case("syntax_error.sp")), counting(200, 2)]
    with pytest.raises(batch.BatchError, match="bad_deck"):
        batch.run_many(runs, tmp_path, jobs=2)


def test_run_many_refuses_repeated_names(tmp_path):
    with pytest.raises(ValueError, match="count3"):
        batch.run_many([counting(10, 3), counting(20, 3)], tmp_path)


def test_run_many_refuses_zero_jobs(tmp_path):
    with pytest.raises(ValueError, match="jobs"):
        batch.run_many([counting(10, 0)], tmp_path, jobs=0)


def test_run_many_of_nothing_is_empty(tmp_path):
    assert batch.run_many([], tmp_path) == []


# reuse of earlier runs

def test_reuse_skips_an_unchanged_run_and_reruns_a_changed_one(tmp_path, monkeypatch):
    first = batch.run_many([counting(3, 1)], tmp_path, reuse=True)[0]
    assert first.values["tag"] == 1
    monkeypatch.setattr(batch.shutil, "which", lambda name: None)
    again = batch.run_many([counting(3, 1)], tmp_path, reuse=True)[0]
    assert again.values == first.values
    changed = counting(4, 1)
    with pytest.raises(batch.BatchError, match="not on the PATH"):
        batch.run_many([changed], tmp_path, reuse=True)
    with pytest.raises(batch.BatchError, match="not on the PATH"):
        batch.run_many([counting(3, 1)], tmp_path)


@pytest.mark.parametrize("text", ["", "{", '{"fingerprint": "x", "values": {"tag": 1}}', "[1, 2]"])
def test_reuse_ignores_a_garbled_or_foreign_record(tmp_path, monkeypatch, text):
    run = counting(3, 2)
    batch.run_many([run], tmp_path, reuse=True)
    record = tmp_path / run.name / batch.VALUES_NAME
    stamp = batch.json.loads(record.read_text())["fingerprint"]
    record.write_text(text.replace('"x"', f'"{stamp}"') if "values" in text else text)
    if "values" in text:
        # the record lacks an expected figure, so the run is made again
        assert batch.stored(run, tmp_path / run.name) is None
    monkeypatch.setattr(batch.shutil, "which", lambda name: None)
    with pytest.raises(batch.BatchError, match="not on the PATH"):
        batch.run_many([run], tmp_path, reuse=True)


def test_a_failed_run_leaves_no_record(tmp_path):
    run = counting(3, 3)
    batch.run_many([run], tmp_path, reuse=True)
    broken = batch.Run(run.name, run.deck.replace("rload in 0 1k", "xbad in 0 nokit_device"), expect=run.expect)
    with pytest.raises(batch.BatchError):
        batch.run_many([broken], tmp_path, reuse=True)
    assert not (tmp_path / run.name / batch.VALUES_NAME).exists()
