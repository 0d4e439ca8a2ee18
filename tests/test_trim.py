import pytest

from vigilladder import trim

CASES = "tests/cases"


def test_known_answer_set():
    codes, predicted = trim.solve(trim.read_measurement(f"{CASES}/trim_known.csv"))
    # segment 1 positive leg 3 kOhm long, segment 2 negative leg 2 kOhm short
    assert codes["T1P"] + codes["T1N"] - 16 == -3
    assert codes["T2P"] + codes["T2N"] - 16 == 2
    assert abs(codes["T1P"] - codes["T1N"]) <= 1 and abs(codes["T2P"] - codes["T2N"]) <= 1
    assert max(abs(predicted)) < 0.01


def test_opposite_sign_set():
    codes, _ = trim.solve(trim.read_measurement(f"{CASES}/trim_opposite.csv"))
    assert codes["T1P"] + codes["T1N"] - 16 == 3
    assert codes["T2P"] + codes["T2N"] - 16 == -2


def test_transition_dnl_sign():
    measured = trim.read_measurement(f"{CASES}/trim_known.csv")
    dnl = dict(zip(trim.TRANSITIONS, trim.transition_dnl(measured)))
    # a long segment 1 leg weighs less, so the step into segment 1 is short
    assert dnl[63] < -0.15 and dnl[191] < -0.15
    assert dnl[31] > 0.05


def test_command_prints_four_codes(capsys):
    assert trim.main([f"{CASES}/trim_known.csv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[-5:-1]] == list(trim.TRIMMED_LEGS)


def test_inverted_output_fails(tmp_path):
    lines = open(f"{CASES}/trim_known.csv").read().splitlines()
    flipped = [line if not line[0].isdigit() else f"{line.split(',')[0]},{-float(line.split(',')[1])}" for line in lines]
    path = tmp_path / "inverted.csv"
    path.write_text("\n".join(flipped))
    with pytest.raises(ValueError):
        trim.solve(trim.read_measurement(path))


@pytest.mark.parametrize("damage", ["drop", "text", "header", "twice", "nan", "columns"])
def test_garbled_files_fail(tmp_path, damage, capsys):
    lines = open(f"{CASES}/trim_known.csv").read().splitlines()
    body = [line for line in lines if line[0].isdigit()]
    if damage == "drop":
        body = body[1:]
    elif damage == "text":
        body[3] = "63,about one volt"
    elif damage == "twice":
        body.append(body[0])
    elif damage == "nan":
        body[2] = body[2].split(",")[0] + ",nan"
    elif damage == "columns":
        body[4] += ",1"
    header = "code;volts" if damage == "header" else "code,volts"
    path = tmp_path / "bad.csv"
    path.write_text("\n".join([header] + body))
    assert trim.main([str(path)]) == 2
    assert "trim:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert trim.main([str(tmp_path / "absent.csv")]) == 2


def test_ideal_die_typed_by_hand_keeps_nominal_codes():
    codes, predicted = trim.solve(trim.read_measurement(f"{CASES}/trim_ideal_typed.csv"))
    assert codes == {leg: trim.NOMINAL for leg in trim.TRIMMED_LEGS}
    assert max(abs(predicted)) < 1e-6


def test_die_past_the_trim_range_fails(capsys):
    # segment 1 positive leg 5% short: the best codes sit at the end of the range and leave 0.64 LSB
    assert trim.main([f"{CASES}/trim_out_of_range.csv"]) == 3
    assert "past the trim range" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["95,1e9", "95,-1.3", "300,0.1", "-1,0.0"])
def test_implausible_value_or_code_fails(tmp_path, line, capsys):
    lines = open(f"{CASES}/trim_known.csv").read().splitlines()
    code = line.split(",")[0]
    body = [row for row in lines if not row.startswith(f"{code},")] + [line]
    path = tmp_path / "implausible.csv"
    path.write_text("\n".join(body))
    assert trim.main([str(path)]) == 2
    message = capsys.readouterr().err
    assert "physical range" in message or "not one of the measured codes" in message


def test_transistor_measurement_of_a_test_die(capsys):
    # the trim_dice bench chose 3, 3, 8, 8 for this die from its network and from these operating points
    assert trim.main(["tests/fixtures/trim_dice_long_tt_1v80_27.csv"]) == 0
    printed = capsys.readouterr().out
    for leg, code in (("T1P", 3), ("T1N", 3), ("T2P", 8), ("T2N", 8)):
        assert f"{leg} = {code}\n" in printed
    measured = trim.read_measurement("tests/fixtures/trim_dice_long_tt_1v80_27.csv")
    codes, predicted = trim.solve(measured)
    assert abs(trim.transition_dnl(measured)).max() > 0.5
    assert abs(predicted).max() < 0.05


def run(capsys, path):
    status = trim.main([str(path)])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


# tester files of the design review

def test_segment_three_error_is_rejected(capsys):
    # segments 1 and 2 take out only part of +0.868 LSB at 95/96
    status, _, message = run(capsys, f"{CASES}/trim_segment3_vrefl.csv")
    assert status == 3
    assert "95/96" in message


def test_step_of_the_wrong_sign_is_a_misread(capsys):
    status, _, message = run(capsys, f"{CASES}/trim_misread_32.csv")
    assert status == 2
    assert "code 32" in message and "trim_misread_32.csv" in message


def test_one_misread_code_is_not_a_reject(capsys):
    status, _, message = run(capsys, f"{CASES}/trim_misread_160.csv")
    assert status == 2
    assert "code 160" in message


def test_falling_major_step_is_a_misread(capsys):
    # a leg long enough to make 63/64 fall lies past the range too; the tester measures again before rejecting
    status, _, message = run(capsys, f"{CASES}/trim_out_of_range_long.csv")
    assert status == 2
    assert "code 64" in message


def test_reading_far_from_the_transfer_is_a_misread(tmp_path, capsys):
    # both sides of 95/96 three LSB high: every step still rises
    measured = trim.read_measurement(f"{CASES}/trim_known.csv")
    lsb = (measured[255] - measured[0]) / 255
    lines = ["code,volts"] + [f"{code},{volts + (3 * lsb if code in (95, 96) else 0):.7f}" for code, volts in measured.items()]
    path = tmp_path / "shifted.csv"
    path.write_text("\n".join(lines) + "\n")
    status, _, message = run(capsys, path)
    assert status == 2
    assert "code 95" in message


def test_good_dice_lie_inside_the_reading_bound():
    # the largest deviation of a trimmable die stays well inside the bound
    for path in (f"{CASES}/trim_known.csv", f"{CASES}/trim_opposite.csv", "tests/fixtures/trim_dice_long_tt_1v80_27.csv"):
        trim.check_readings(trim.read_measurement(path))


# encodings and line numbers

KNOWN = open(f"{CASES}/trim_known.csv").read()


@pytest.mark.parametrize("encoding, problem", [("utf-8-sig", "byte-order mark"), ("latin-1", "0xe9"),
                                               ("utf-16", "UTF-16"), ("utf-16-le", "UTF-16")])
def test_file_in_another_encoding_is_named(tmp_path, capsys, encoding, problem):
    path = tmp_path / f"die_{encoding}.csv"
    path.write_bytes(("# die 7, op\u00e9rateur B\n" + KNOWN).encode(encoding))
    status, _, message = run(capsys, path)
    assert status == 2
    assert path.name in message and problem in message


def test_line_numbers_count_comment_lines(tmp_path, capsys):
    lines = KNOWN.splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("63,")) + 1
    lines[number - 1] = "63,about one volt"
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(["# operator's note", ""] + lines) + "\n")
    _, _, message = run(capsys, path)
    assert f"line {number + 2}:" in message


# the last line names the verdict

@pytest.mark.parametrize("name, status", [("trim_known", 0), ("trim_misread_32", 2), ("trim_out_of_range", 3)])
def test_last_line_names_the_verdict(capsys, name, status):
    assert trim.main([f"{CASES}/{name}.csv"]) == status
    assert capsys.readouterr().out.splitlines()[-1] == trim.VERDICTS[status]
