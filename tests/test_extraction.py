import pytest

from babrix import extraction

HEADER = "* babrix_core, extracted by Magic\n.subckt babrix_core in_a out_a vdd vss\n"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def finger_line(index, drain, gate, source, bulk="vss", model=NFET, w=5, l=0.15, ad=0.7, as_=0.7, pd=5.28, ps=5.28):
    return f"X{index} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}\n"


def netlist(body, name="babrix_core"):
    return HEADER.replace("babrix_core in_a", f"{name} in_a") + body + f".ends {name}\n"


def merged(body):
    parsed = extraction.parse(netlist(body), "babrix_core")
    return parsed, extraction.merge(parsed.fingers)


# merging

def test_fingers_of_both_orientations_merge_to_their_total_width():
    body = "".join(finger_line(i, *(("out_a", "in_a", "vss") if i % 2 else ("vss", "in_a", "out_a")), ad=0.7 + i, as_=0.1) for i in range(6))
    _, devices = merged(body)

    assert len(devices) == 1
    device = devices[0]
    assert device.fingers == 6
    assert device.fingers * device.finger_w == pytest.approx(30.0)
    assert device.ends == ("out_a", "vss")
    # each finger's drain junction goes to whichever end its drain is on
    out_area = sum(0.7 + i for i in (1, 3, 5)) + 0.1 * 3
    vss_area = sum(0.7 + i for i in (0, 2, 4)) + 0.1 * 3
    assert device.area == pytest.approx([out_area, vss_area])


def test_wide_device_is_written_as_parts_under_one_millimetre():
    body = "".join(finger_line(i, "out_a", "in_a", "vdd", bulk="vdd", model=PFET) for i in range(680))
    parsed, devices = merged(body)
    lines = [line for line in extraction.write(parsed, devices, "x.spice").splitlines() if line.startswith("xm")]

    assert extraction.parts(devices[0]) == [170, 170, 170, 170]
    assert len(lines) == 4
    assert all(" w=850 " in line and " nf=170 " in line for line in lines)


def test_uneven_split_keeps_every_finger():
    body = "".join(finger_line(i, "out_a", "in_a", "vss") for i in range(201))

    _, devices = merged(body)

    assert extraction.parts(devices[0]) == [101, 100]
    assert sum(extraction.parts(devices[0])) == 201


@pytest.mark.parametrize(
    "other",
    [
        dict(gate="vdd"),
        dict(bulk="vdd"),
        dict(model=PFET),
        dict(l=0.3),
        dict(w=2.5),
        dict(source="vdd"),
    ],
)
def test_unlike_devices_stay_apart(other):
    base = dict(drain="out_a", gate="in_a", source="vss")
    body = finger_line(0, **base) + finger_line(1, **base) + finger_line(2, **{**base, **other})

    _, devices = merged(body)

    assert sorted(device.fingers for device in devices) == [1, 2]


def test_dummy_with_every_terminal_on_one_net_is_left_out():
    body = finger_line(0, "out_a", "in_a", "vss") + finger_line(1, "vss", "vss", "vss", ad=565.8, as_=0)

    _, devices = merged(body)

    assert [device.fingers for device in devices] == [1]


# wiring capacitance

def test_wiring_capacitors_are_kept_and_summed():
    body = finger_line(0, "out_a", "in_a", "vss") + "Cw0 out_a vss 1.5e-13\nCw1 out_a vdd 2.5f\nCw2 in_a vss 4e-15\n"
    parsed, devices = merged(body)
    text = extraction.write(parsed, devices, "x.spice")

    assert "Cw0 out_a vss 1.5e-13" in text
    assert "Cw1 out_a vdd 2.5e-15" in text
    assert "Cw2 in_a vss 4e-15" in text
    assert extraction.net_capacitance(parsed, "out_a") == pytest.approx(152.5e-15)
    assert extraction.net_capacitance(parsed, "in_a") == pytest.approx(4e-15)


def test_ports_and_name_are_kept():
    parsed, devices = merged(finger_line(0, "out_a", "in_a", "vss"))
    text = extraction.write(parsed, devices, "x.spice")

    assert ".subckt babrix_core in_a out_a vdd vss" in text
    assert text.rstrip().endswith(".ends babrix_core")


def test_continuation_lines_are_joined():
    body = "X0 out_a in_a vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28\n+ as=0.7 ps=5.28 w=5 l=0.15\n"

    _, devices = merged(body)

    assert devices[0].finger_w == pytest.approx(5.0)


# command

def test_command_writes_the_merged_netlist_and_prints_the_output_nets(tmp_path, capsys):
    source = tmp_path / "magic.spice"
    body = "".join(finger_line(i, "out_a", "in_a", "vss") for i in range(4)) + "Cw0 out_a vss 3e-13\n"
    source.write_text(netlist(body))
    output = tmp_path / "merged" / "babrix_core.spice"

    status = extraction.main([str(source), str(output), "--nets", "out_a"])

    printed = capsys.readouterr().out
    assert status == 0
    assert "xm0_0 out_a in_a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4" in output.read_text()
    assert "out_a_wiring_fF = 300" in printed


# netlists that must fail

def test_missing_netlist_fails(tmp_path, capsys):
    status = extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])

    assert status == 1
    assert "can't read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize(
    ("text", "message"),
    [
        (netlist("X0 out_a in_a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"), "four nets and a model"),
        (netlist(finger_line(0, "out_a", "in_a", "vss").replace("w=5", "w=five")), "not a number"),
        (netlist(finger_line(0, "out_a", "in_a", "vss").replace(" ad=0.7", "")), "no ad"),
        (netlist(finger_line(0, "out_a", "in_a", "vss") + "Cw0 out_a 1e-15\n"), "two nets and a value"),
        (netlist(finger_line(0, "out_a", "in_a", "vss") + "R0 out_a vss 10\n"), "can't read"),
        (HEADER + finger_line(0, "out_a", "in_a", "vss"), "no complete .subckt"),
        (netlist(finger_line(0, "out_a", "in_a", "vss"), name="babrix_net"), "not babrix_core"),
        (netlist(""), "no devices"),
        ("", "no complete .subckt"),
    ],
)
def test_garbled_netlist_fails(tmp_path, capsys, text, message):
    source = tmp_path / "magic.spice"
    source.write_text(text)

    status = extraction.main([str(source), str(tmp_path / "out.spice")])

    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_unknown_net_to_report_fails(tmp_path, capsys):
    source = tmp_path / "magic.spice"
    source.write_text(netlist(finger_line(0, "out_a", "in_a", "vss")))

    status = extraction.main([str(source), str(tmp_path / "out.spice"), "--nets", "out_b"])

    assert status == 1
    assert "no net out_b" in capsys.readouterr().err
