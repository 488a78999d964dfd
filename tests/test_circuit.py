import dataclasses

import pytest

from rowgm import circuit

PULLS = {"mofftail": "tail", "mofffa": "fa", "mofffb": "fb", "moffpa": "pa", "moffpb": "pb", "moffoa": "oa",
         "moffob": "ob", "moffbn": "vbn", "moffcp": "vcp"}


def without(name):
    assert name in circuit.BY_NAME
    return tuple(device for device in circuit.DEVICES if device.name != name)


def replaced(name, **changes):
    return tuple(dataclasses.replace(device, **changes) if device.name == name else device
                 for device in circuit.DEVICES)


def test_no_net_floats_in_power_down():
    assert circuit.floating_in_power_down() == []


def test_internal_levels_in_power_down():
    levels = circuit.power_down_levels()
    assert {net: levels[net] for net in ("tail", "fa", "fb", "pa", "oa", "vbp", "vcp", "OUT")} == dict.fromkeys(
        ("tail", "fa", "fb", "pa", "oa", "vbp", "vcp", "OUT"), 1)
    assert {net: levels[net] for net in ("pb", "ob", "cz", "vbn", "vcn", "pdb")} == dict.fromkeys(
        ("pb", "ob", "cz", "vbn", "vcn", "pdb"), 0)


@pytest.mark.parametrize("name", PULLS)
def test_a_missing_pull_leaves_its_node_floating(name):
    assert PULLS[name] in circuit.floating_in_power_down(without(name))


def test_marks_are_the_devices_standing_off():
    marked = sorted(device.name for device in circuit.DEVICES if device.blocks_in_power_down)
    assert marked == sorted(circuit.standing_off_in_power_down())


def test_pb_pulled_up_leaves_m6b_standing_off():
    # pb at VDD puts m6b alone across the supply, where m5b blocked
    flipped = replaced("moffpb", kind="pfet", gate="pdb", source="VDD", bulk="VDD")
    standing = circuit.standing_off_in_power_down(flipped)
    assert "m6b" in standing and "m5b" not in standing


def test_rails_joined_in_power_down_are_refused():
    shorted = circuit.DEVICES + (circuit.nfet("mshort", "VDD", "PD", "VSS", "short"),)
    with pytest.raises(circuit.PowerDownError, match="mshort"):
        circuit.power_down_levels(shorted)


def test_a_gate_on_an_undriven_net_leaves_the_drain_floating():
    # with its gate on a net that nothing drives, moffpb's state is unknown
    undriven = replaced("moffpb", gate="nowhere")
    assert set(circuit.floating_in_power_down(undriven)) == {"pb", "nowhere"}


def test_ibias_not_held_leaves_msw_unjudged():
    held = {net: level for net, level in circuit.HELD_IN_POWER_DOWN.items() if net != "IBIAS"}
    assert "msw" not in circuit.standing_off_in_power_down(held=held)
    assert "IBIAS" in circuit.floating_in_power_down(held=held)


def test_families_share_a_diode_or_a_match():
    assert circuit.families() == [
        ["mref", "mbp", "mcp", "m3a", "m3b"],
        ["mbpd", "mcn", "mtail", "m8"],
        ["mcnd", "m4a", "m4b"],
        ["mcpd", "m6a", "m6b"],
        ["m1", "m2"],
        ["m5a", "m5b"],
    ]


def test_a_matched_pair_sharing_a_diode_joins_its_family(monkeypatch):
    monkeypatch.setattr(circuit, "MATCHED", (("m3a", "m3b"), ("m3b", "m7")))
    assert ["mref", "mbp", "mcp", "m3a", "m3b", "m7"] in circuit.families()
