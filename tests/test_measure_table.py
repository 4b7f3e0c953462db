import numpy as np
import pytest

from measure import f0q, hd3, kick, loopgain, settle
from measure.table import MeasureError, code_records, q_codes, read, zero_crossings
from test_measure_common import assert_failed, case, run_command, run_folder, run_main


def test_ac_file_written_by_ngspice():
    table = read(case("rlc_bandpass_ac.dat"))
    assert sorted(table) == ["frequency", "h"]
    assert not np.iscomplexobj(table["frequency"])
    assert np.iscomplexobj(table["h"])
    assert len(table["h"]) == 41
    assert table["frequency"][0] == 1e6 and table["frequency"][-1] == pytest.approx(1e8)
    # first row as written: " 1.00000000e+06  4.02773938e-05  6.34631953e-03 " (real, then imaginary)
    first_row = open(case("rlc_bandpass_ac.dat")).read().split("\n")[1].split()
    assert table["h"][0] == complex(float(first_row[1]), float(first_row[2]))


def test_tran_file_written_by_ngspice():
    table = read(case("rlc_kick_tran.dat"))
    assert sorted(table) == ["outn", "outp", "time"]
    assert all(not np.iscomplexobj(vector) for vector in table.values())
    assert table["time"][0] == 0 and np.all(np.diff(table["time"]) > 0)
    assert len(table["time"]) == len(open(case("rlc_kick_tran.dat")).read().splitlines()) - 1
    # the kick drives the two sides in opposite directions
    assert np.allclose(table["outp"], -table["outn"], atol=1e-12)


@pytest.mark.parametrize("name", ["wrdata_names_ac.dat", "wrdata_numdgt_ac.dat"])
def test_header_with_spaces_long_names_and_a_real_vector(name):
    table = read(case(name))
    assert sorted(table) == ["differential_output_long", "frequency", "m", "v(outn)", "v(outp) - v(outn)"]
    assert np.iscomplexobj(table["v(outp) - v(outn)"]) and np.iscomplexobj(table["v(outn)"])
    assert not np.iscomplexobj(table["m"])
    assert np.array_equal(table["v(outp) - v(outn)"], table["differential_output_long"])
    assert len(table["m"]) == 11


def test_the_two_precisions_agree():
    short, long = read(case("wrdata_names_ac.dat")), read(case("wrdata_numdgt_ac.dat"))
    assert np.allclose(short["v(outn)"], long["v(outn)"], rtol=1e-7, atol=0)


def test_lower_case_lookup():
    table = read(case("tran", "upper_names.dat"))
    assert np.array_equal(table["OUTP"], table["outp"])
    assert np.array_equal(table["Outn"], table["outn"])


BAD_FILES = {
    "garbage.dat": "not a text file",
    "truncated.dat": "cut short",
    "empty.dat": "empty",
    "no_header.dat": "no header",
    "short_row.dat": "line 51 has 2 numbers",
    "non_numeric.dat": "line 61",
    "nan.dat": "not finite",
    "falling.dat": "does not rise",
    "one_row.dat": "1 rows",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_raises(name):
    with pytest.raises(MeasureError, match=BAD_FILES[name]):
        read(case("bad", name))


def test_missing_file_raises():
    with pytest.raises(MeasureError, match="cannot read"):
        read(case("bad", "no_such_file.dat"))


def test_too_few_rows():
    assert len(read(case("bad", "one_row.dat"), min_rows=1)["time"]) == 1
    with pytest.raises(MeasureError, match="at least 21"):
        read(case("tran", "upper_names.dat"), min_rows=21)


def test_zero_crossings_direction_and_place():
    t = np.linspace(0, 2, 2001)
    v = np.sin(2 * np.pi * t + 0.1)
    shift = 0.1 / (2 * np.pi)
    assert zero_crossings(t, v, +1) == pytest.approx([1 - shift, 2 - shift], abs=1e-6)
    assert zero_crossings(t, v, -1) == pytest.approx([0.5 - shift, 1.5 - shift], abs=1e-6)
    assert len(zero_crossings(t, v)) == 4


@pytest.mark.parametrize("given, codes", [("all", list(range(8))), ("-1", list(range(8))), ("-1.0", list(range(8))),
                                          ("0", [0]), ("7.0", [7]), ("3", [3])])
def test_q_codes_of_a_run(given, codes):
    assert q_codes(given) == codes


@pytest.mark.parametrize("given", ["8", "-2", "2.5", "", "all codes", "nan", "inf"])
def test_q_codes_refuse_anything_else(given):
    with pytest.raises(MeasureError):
        q_codes(given)


def test_code_records_name_what_is_missing(tmp_path):
    folder = run_folder(tmp_path, texts={f"kick_qc{code}.dat": "" for code in (0, 1, 2, 4, 5, 7)})
    with pytest.raises(MeasureError, match=r"Q code\(s\) \[3, 6\]"):
        code_records(folder, "kick", q_codes("all"))
    assert code_records(folder, "kick", [0, 1, 2, 4, 5, 7])[4].endswith("kick_qc4.dat")


# Every command line on a bad file: non-zero exit, `error:` on stderr, nothing on stdout.

KINDS = ["garbage.dat", "truncated.dat", "empty.dat", "no_such_file.dat"]


def kick_folder(path, folder):
    """A run folder whose one kick record is path; a path that does not exist leaves the record out."""
    return run_folder(folder, {"kick_qc0.dat": path}, {"baseline_qc0.txt": "0\n"})


def probe_folder(path, folder, kind):
    copies = {f"ota{ota}_{each}_qc0.dat": case(f"tian_unilateral_{each}.dat") for ota in (1, 2) for each in "vi"}
    copies[f"ota2_{kind}_qc0.dat"] = path
    return run_folder(folder, copies)


COMMANDS = {
    "hd3": (hd3.main, lambda path, folder: [path, "--f0", "12.3e6"]),
    "settle": (settle.main, lambda path, folder: [path, "--t-enable", "1e-7", "--f0", "12.3e6"]),
    "kick": (kick.main, lambda path, folder: [kick_folder(path, folder), "--t-kick", "2e-8", "--qcode", "0"]),
    "loopgain_v": (loopgain.main, lambda path, folder: [probe_folder(path, folder, "v"), "--qcode", "0"]),
    "loopgain_i": (loopgain.main, lambda path, folder: [probe_folder(path, folder, "i"), "--qcode", "0"]),
}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_command_fails_on_bad_file(command, kind, tmp_path, capsys):
    main, argv = COMMANDS[command]
    assert_failed(*run_main(main, argv(case("bad", kind), tmp_path), capsys))


@pytest.mark.parametrize("directory", ["f0_truncated", "f0_missing", "no_such_directory"])
def test_f0_command_fails_on_bad_directory(directory, capsys):
    assert_failed(*run_main(f0q.main, ["f0", case("bad", directory)], capsys))


def test_q_command_fails_on_garbage(capsys):
    assert_failed(*run_main(f0q.main, ["q", case("bad", "q_garbage")], capsys))


def test_usage_error_is_an_error_line(capsys):
    assert_failed(*run_main(hd3.main, [case("tran", "tone_hd3.dat")], capsys))      # no --f0


@pytest.mark.parametrize("script, args", [
    ("hd3.py", [case("bad", "garbage.dat"), "--f0", "12.3e6"]),
    ("settle.py", [case("bad", "truncated.dat"), "--t-enable", "1e-7", "--f0", "12.3e6"]),
    ("kick.py", [case("bad"), "--t-kick", "2e-8", "--qcode", "0"]),
    ("loopgain.py", [case("bad"), "--qcode", "all"]),
    ("f0q.py", ["f0", case("bad", "f0_truncated")]),
])
def test_command_line_process_fails(script, args):
    assert_failed(*run_command(script, *args))
