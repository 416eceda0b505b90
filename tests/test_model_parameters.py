import pytest

from model_binary import CLEAN, clean_fields, run, write_fields


def replaced(fields, name, value):
    return [(field, value if field == name else text) for field, text in fields]


def line_of(fields, name):
    return [field for field, _ in fields].index(name) + 1


def check(path):
    return run("check", "--parameters", path, check=False)


def test_clean_line_reads():
    result = check(CLEAN)
    assert result.returncode == 0, result.stderr
    assert "1201 response samples" in result.stdout


def garbled_cases():
    fields = clean_fields()
    values = dict(fields)
    short_delay = " ".join(values["delay_rise_ps"].split()[:63])
    short_fall = " ".join(values["edge_fall_mv"].split()[:-1])
    falling_delay = values["delay_fall_ps"].split()
    falling_delay[10], falling_delay[11] = falling_delay[11], falling_delay[10]
    return [
        ("missing", [f for f in fields if f[0] != "bias_tau_ps"], "bias_tau_ps", len(fields) - 1, "missing"),
        ("unknown", fields[:5] + [("bias_step_volts", "0.015")] + fields[5:], "bias_step_volts", 6, "unknown"),
        ("repeated", fields + [("rx_set_mv", "55")], "rx_set_mv", len(fields) + 1, "repeated"),
        ("word", replaced(fields, "rx_reset_mv", "sixty"), "rx_reset_mv", line_of(fields, "rx_reset_mv"),
         "not a plain decimal"),
        ("nan", replaced(fields, "aperture_width_ps", "nan"), "aperture_width_ps",
         line_of(fields, "aperture_width_ps"), "not a plain decimal"),
        ("hex", replaced(fields, "ui_ps", "0x1f4"), "ui_ps", line_of(fields, "ui_ps"), "not a plain decimal"),
        ("two values", replaced(fields, "ui_ps", "500 500"), "ui_ps", line_of(fields, "ui_ps"), "expected 1 value"),
        ("no value", replaced(fields, "bias_step_mv", ""), "bias_step_mv", line_of(fields, "bias_step_mv"),
         "no value"),
        ("63 codes", replaced(fields, "delay_rise_ps", short_delay), "delay_rise_ps",
         line_of(fields, "delay_rise_ps"), "63 values, expected 64"),
        ("unequal responses", replaced(fields, "edge_fall_mv", short_fall), "edge_fall_mv",
         line_of(fields, "edge_fall_mv"), "edge_rise_mv has"),
        ("step too large", replaced(fields, "response_step_ps", "20"), "response_step_ps",
         line_of(fields, "response_step_ps"), "outside 1 to 10"),
        ("zero threshold", replaced(fields, "rx_set_mv", "0"), "rx_set_mv", line_of(fields, "rx_set_mv"),
         "outside"),
        ("delay falls", replaced(fields, "delay_fall_ps", " ".join(falling_delay)), "delay_fall_ps",
         line_of(fields, "delay_fall_ps"), "shorter than code 10"),
        ("overdrive order", replaced(fields, "rx_overdrive_mv", "10 30 20 100 150 200"), "rx_overdrive_mv",
         line_of(fields, "rx_overdrive_mv"), "does not increase"),
        ("delay count", replaced(fields, "rx_delay_fall_ps", "185 145 120 104 95"), "rx_delay_fall_ps",
         line_of(fields, "rx_delay_fall_ps"), "5 values"),
        ("three offsets", replaced(fields, "tx_edge_offset_ps", "0 3 4"), "tx_edge_offset_ps",
         line_of(fields, "tx_edge_offset_ps"), "3 values, expected 4"),
        ("five offsets", replaced(fields, "tx_edge_offset_ps", "0 3 4 -2 1"), "tx_edge_offset_ps",
         line_of(fields, "tx_edge_offset_ps"), "5 values, expected 4"),
        ("offset reference", replaced(fields, "tx_edge_offset_ps", "2 3 4 -2"), "tx_edge_offset_ps",
         line_of(fields, "tx_edge_offset_ps"), "not 0"),
        ("missing offsets", [f for f in fields if f[0] != "tx_edge_offset_ps"], "tx_edge_offset_ps",
         len(fields) - 1, "missing"),
        ("bit value", replaced(fields, "lane_left_bits", "1 0 2 " + values["lane_left_bits"]), "lane_left_bits",
         line_of(fields, "lane_left_bits"), "not 0 or 1"),
        ("short neighbour", replaced(fields, "lane_right_bits", "1 0 1 1"), "lane_right_bits",
         line_of(fields, "lane_right_bits"), "fewer than the victim"),
    ]


@pytest.mark.parametrize("label, fields, field, line, message", garbled_cases(),
                         ids=[case[0] for case in garbled_cases()])
def test_garbled_file_names_field_and_line(tmp_path, label, fields, field, line, message):
    result = check(write_fields(tmp_path / "garbled.par", fields))
    assert result.returncode == 1
    assert f"line {line}, field {field}:" in result.stderr
    assert message in result.stderr


def test_unreadable_file_fails(tmp_path):
    result = check(tmp_path / "absent.par")
    assert result.returncode == 1
    assert "cannot be read" in result.stderr


def test_line_without_equals_fails(tmp_path):
    fields = clean_fields()
    path = write_fields(tmp_path / "garbled.par", fields)
    path.write_text(path.read_text() + "rx_set_mv 60\n")
    result = check(path)
    assert result.returncode == 1
    assert f"line {len(fields) + 1}:" in result.stderr
