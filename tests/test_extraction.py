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


# decoupling array: MIM units and the RC extraction with its series resistance lumped

MIM = "sky130_fd_pr__cap_mim_m3_1"
DECAP_HEADER = "* babrix_decap, extracted by Magic\n.subckt babrix_decap supply vss\n"


def decap_netlist(body):
    return DECAP_HEADER + body + ".ends babrix_decap\n"


def mim_line(index, top, bottom, w=25.05, l=20.56):
    return f"X{index} {top} {bottom} {MIM} l={l} w={w}\n"


def rc_array():
    """Two gate fingers and two MIM units, with a ladder on each net.

    supply: 0.1 ohm to supply__a (one gate), 0.2 ohm more to supply__b (the other gate and both MIM tops).
    vss: 0.4 ohm to vss__c (one finger's channel ends), 0.2 ohm more to vss__d (the other's); the bulks
    sit 1 ohm away on vss__e and the MIM bottoms on the port node.
    """
    body = finger_line(0, "vss__c", "supply__a", "vss__c", bulk="vss__e", w=20, l=2, ad=2.8, as_=0, pd=20.28, ps=0)
    body += finger_line(1, "vss__d", "supply__b", "vss__d", bulk="vss__e", w=20, l=2, ad=2.8, as_=0, pd=20.28, ps=0)
    body += mim_line(2, "supply__b", "vss") + mim_line(3, "supply__b", "vss")
    body += "R0 supply supply__a 0.1\nR1 supply__a supply__b 0.2\n"
    body += "R2 vss vss__c 0.4\nR3 vss__c vss__d 0.2\nR4 vss vss__e 1\n"
    body += "C0 supply__a vss__c 1f\nC1 supply vss 2f\nC2 supply__a supply__b 5f\n"
    return decap_netlist(body)


def lump(tmp_path, text, *extra):
    source = tmp_path / "rc.spice"
    source.write_text(text)
    output = tmp_path / "merged" / "babrix_decap.spice"
    status = extraction.main([str(source), str(output), "--cell", "babrix_decap", "--nets", "supply",
                              "--lump", "supply", "vss", *extra])
    return status, output


def test_equal_mim_units_merge_into_one_instance():
    body = "".join(mim_line(i, "supply", "vss") for i in range(3)) + finger_line(3, "vss", "supply", "vss")
    parsed = extraction.parse(decap_netlist(body), "babrix_decap")
    groups = extraction.merge_units(parsed.units)
    text = extraction.write(parsed, extraction.merge(parsed.fingers), "x.spice", groups)

    assert [count for _, count in groups] == [3]
    assert f"xc0 supply vss {MIM} w=25.05 l=20.56 m=3" in text


@pytest.mark.parametrize(
    "other",
    [
        dict(w=20.0),
        dict(l=25.05, w=20.56),
        dict(top="vss", bottom="supply"),
    ],
)
def test_unequal_mim_units_stay_apart(other):
    base = dict(top="supply", bottom="vss")
    body = mim_line(0, **base) + mim_line(1, **base) + mim_line(2, **{**base, **other})
    parsed = extraction.parse(decap_netlist(body), "babrix_decap")

    groups = extraction.merge_units(parsed.units)

    assert [count for _, count in groups] == [2, 1]


def test_series_resistance_of_a_known_array():
    text = rc_array()
    parsed = extraction.parse(text, "babrix_decap", rc=True)

    series = extraction.series_resistance(text, parsed, ["supply", "vss"])

    # supply: both gates share 1 A through 0.1 ohm, and one of them 0.5 A through 0.2 ohm more
    assert series["supply"] == pytest.approx((0.1 + 0.2) / 2)
    # vss: four channel ends, two at 0.4 V and two at 0.4 + 0.5 * 0.2 V; bulks and MIM bottoms carry none
    assert series["vss"] == pytest.approx((0.4 + 0.5) / 2)


def test_lumped_netlist_holds_the_known_totals(tmp_path, capsys):
    status, output = lump(tmp_path, rc_array())

    printed = capsys.readouterr().out
    text = output.read_text()
    assert status == 0
    assert "generated by babrix.extraction" in text
    assert ".subckt babrix_decap supply vss" in text
    assert ("xm0_0 vss_array supply_array vss_array vss_array sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2"
            " ad=5.6 as=0 pd=40.56 ps=0") in text
    assert f"xc0 supply vss {MIM} w=25.05 l=20.56 m=2" in text
    assert "cw0 supply_array vss_array 3e-15" in text
    assert "rseries_supply supply supply_array 0.15" in text
    assert "rseries_vss vss vss_array 0.45" in text
    assert len([line for line in text.splitlines() if line.startswith(("x", "cw", "r"))]) == 5
    assert "supply_series_ohm = 0.15" in printed
    assert "vss_series_ohm = 0.45" in printed
    assert "supply_wiring_fF = 3" in printed


def test_lumped_array_keeps_every_finger_and_unit(tmp_path):
    body = "".join(finger_line(i, f"vss__{i}", f"supply__{i}", f"vss__{i}", bulk="vss", w=20, l=2) for i in range(120))
    body += "".join(mim_line(200 + i, f"supply__{i}", f"vss__{i}") for i in range(7))
    body += "".join(f"R{i} supply supply__{i} 120\nR{200 + i} vss vss__{i} 240\n" for i in range(120))
    status, output = lump(tmp_path, decap_netlist(body))

    text = output.read_text()
    parts = [line for line in text.splitlines() if line.startswith("xm")]
    assert status == 0
    assert [line.split()[8] for line in parts] == ["nf=40", "nf=40", "nf=40"]
    assert all(" w=800 " in line for line in parts)
    assert f"xc0 supply vss {MIM} w=25.05 l=20.56 m=7" in text
    # 120 gates in parallel behind 120 ohm each, and 240 channel ends behind 240 ohm a finger
    assert "rseries_supply supply supply_array 1\n" in text
    assert "rseries_vss vss vss_array 2\n" in text


@pytest.mark.parametrize(
    ("text", "extra", "message"),
    [
        (rc_array().replace(" l=20.56 w=25.05\n", " w=25.05\n", 1), [], "no l"),
        (rc_array().replace(" l=20.56", " l=big", 1), [], "not a number"),
        ("\n".join(line for line in rc_array().splitlines() if not line.startswith("R")) + "\n", [], "no resistors"),
        (rc_array().replace("R2 vss vss__c 0.4", "R2 vss vss__c"), [], "can't read"),
        (rc_array().replace("R3 vss__c vss__d", "R3 vss__f vss__d"), [], "no path"),
        (rc_array().replace("R3 vss__c vss__d 0.2\n", ""), [], "vss__d of vss is in no resistor"),
        (rc_array(), ["vdd"], "no port vdd"),
        (rc_array().replace(".ends babrix_decap\n", ""), [], "no complete .subckt"),
    ],
)
@pytest.mark.filterwarnings("ignore::scipy.sparse.linalg.MatrixRankWarning")
def test_garbled_rc_netlist_fails(tmp_path, capsys, text, extra, message):
    status, output = lump(tmp_path, text, *extra)

    assert status == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_missing_rc_netlist_fails(tmp_path, capsys):
    status = extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--cell", "babrix_decap",
                              "--nets", "--lump", "supply", "vss"])

    assert status == 1
    assert "can't read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# poly resistors and schematic names

RESISTOR = "X9 vdd drv vss sky130_fd_pr__res_high_po w=11.5 l=0.6\n"
SCHEMATIC = """* rail switch
.subckt babrix_core in_a out_a vdd vss
xs_hi vdd in_a out_a vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
xs_lo out_a in_a vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
.ends babrix_core
"""


def test_poly_resistor_is_kept_as_written(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text(netlist(finger_line(0, "out_a", "in_a", "vss") + RESISTOR))
    output = tmp_path / "merged.spice"

    assert extraction.main([str(source), str(output), "--nets", "out_a"]) == 0
    assert RESISTOR.strip() in output.read_text().splitlines()


def test_resistor_without_its_size_fails(tmp_path, capsys):
    source = tmp_path / "magic.spice"
    source.write_text(netlist(finger_line(0, "out_a", "in_a", "vss") + RESISTOR.replace(" l=0.6", "")))

    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "no l" in capsys.readouterr().err


def test_devices_take_the_schematic_names_and_terminal_order(tmp_path):
    # the pfet's fingers have their drain on out_a, while the schematic writes vdd first
    fingers = [finger_line(i, "out_a", "in_a", "vdd", bulk="vdd", model=PFET, ad=1.0, as_=0.5, pd=6, ps=3) for i in range(4)]
    fingers += [finger_line(4 + i, "vss", "in_a", "out_a", ad=0.2, as_=0.9, pd=1, ps=4) for i in range(3)]
    source = tmp_path / "magic.spice"
    source.write_text(netlist("".join(fingers)))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    output = tmp_path / "merged.spice"

    assert extraction.main([str(source), str(output), "--nets", "out_a", "--schematic", str(schematic)]) == 0
    lines = {line.split()[0]: line for line in output.read_text().splitlines() if line.startswith("xs_")}
    assert lines["xs_hi"].startswith("xs_hi vdd in_a out_a vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2 as=4 pd=12 ps=24")
    assert lines["xs_lo"].startswith("xs_lo out_a in_a vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.7 as=0.6 pd=12 ps=3")


def test_wide_named_device_is_written_whole(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text(netlist("".join(finger_line(i, "out_a", "in_a", "vdd", bulk="vdd", model=PFET) for i in range(400))))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    output = tmp_path / "merged.spice"

    assert extraction.main([str(source), str(output), "--nets", "out_a", "--schematic", str(schematic)]) == 0
    text = output.read_text()
    assert " w=2000 " in text and " nf=400 " in text
    assert "xm" not in text


def test_device_with_two_schematic_matches_keeps_its_merged_name(tmp_path):
    twice = SCHEMATIC.replace("xs_lo out_a in_a vss vss sky130_fd_pr__nfet_01v8 w=15",
                              "xs_lo out_a in_a vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3\n"
                              "xs_more vss in_a out_a vss sky130_fd_pr__nfet_01v8 w=15")
    source = tmp_path / "magic.spice"
    source.write_text(netlist("".join(finger_line(i, "out_a", "in_a", "vss") for i in range(3))))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(twice)
    output = tmp_path / "merged.spice"

    assert extraction.main([str(source), str(output), "--nets", "out_a", "--schematic", str(schematic)]) == 0
    assert output.read_text().count("xm0_0 ") == 1
    assert "xs_lo" not in output.read_text()


@pytest.mark.parametrize(("text", "message"), [(None, "can't read"), ("* nothing\n", "no .subckt babrix_core")])
def test_missing_schematic_fails(tmp_path, capsys, text, message):
    source = tmp_path / "magic.spice"
    source.write_text(netlist(finger_line(0, "out_a", "in_a", "vss")))
    schematic = tmp_path / "schematic.spice"
    if text is not None:
        schematic.write_text(text)

    assert extraction.main([str(source), str(tmp_path / "out.spice"), "--schematic", str(schematic)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
