import pytest

import control

RTL = control.RTL.read_text()
NETLIST = control.NETLIST.read_text()


def registers():
    return control.running_state(RTL)[0]


# running state from the RTL

def test_clken_rises_on_the_513th_falling_edge():
    # two synchronizer edges, then 511 of the settling count; fd_clkbuf's sample adds the 512th
    assert control.running_state(RTL)[1] == 513


def test_running_state_matches_the_icarus_run_of_the_rtl():
    # vvp of rtl/fd_ctrl.sv, read once CLKEN had risen: lfsr 0011111000, match 000
    assert registers() == {
        "enable_meta": 1,
        "DIVEN": 1,
        "settle_lfsr": 0b0011111000,
        "settle_match": 0b000,
        "settle_done": 1,
        "CLKEN": 1,
    }


def test_the_count_follows_the_rtl_settle_state():
    # the state one step before the end of the count
    earlier = RTL.replace("10'b11_0001_1111", "10'b01_1000_1111")
    assert control.running_state(earlier)[1] == 512


def test_a_settle_state_that_the_lfsr_never_reaches_fails():
    # all ones is the lock-up state of an XNOR LFSR, which a cleared register never reaches
    with pytest.raises(control.StateError, match="not risen"):
        control.running_state(RTL.replace("10'b11_0001_1111", "10'b11_1111_1111"))


def test_rtl_without_settle_state_fails():
    with pytest.raises(control.StateError, match="SETTLE_STATE"):
        control.running_state(RTL.replace("SETTLE_STATE =", "SETTLE_END ="))


def test_a_settle_state_of_nine_bits_fails():
    with pytest.raises(control.StateError, match="9 bits"):
        control.running_state(RTL.replace("10'b11_0001_1111", "10'b1_0001_1111"))


# flops of the netlist

def test_every_register_bit_has_its_flop():
    flops = control.flops(NETLIST)
    assert len(flops) == 17
    assert flops["X37"] == ("CLKEN", "CLKEN", 0)
    assert flops["X52"] == ("DIVEN", "DIVEN", 0)
    assert flops["X38"] == ("settle_lfsr_0", "settle_lfsr", 0)
    assert flops["X47"] == ("settle_lfsr_9", "settle_lfsr", 9)
    assert flops["X53"] == ("enable_meta", "enable_meta", 0)


def test_master_node_holds_the_complement_of_q():
    lines = control.initial_conditions(NETLIST, registers(), 1.8)[:-1]
    assert len(lines) == 17
    by_instance = {line.split(".")[3]: line for line in lines}
    # CLKEN and settle_lfsr[4] are high, settle_lfsr[0] and settle_match[2] low
    assert by_instance["x37"].startswith(".ic v(xdut.xctrl.x37.a_543_47#)=0 ")
    assert by_instance["x42"].startswith(".ic v(xdut.xctrl.x42.a_543_47#)=0 ")
    assert by_instance["x38"].startswith(".ic v(xdut.xctrl.x38.a_543_47#)=1.8 ")
    assert by_instance["x50"].startswith(".ic v(xdut.xctrl.x50.a_543_47#)=1.8 ")


def test_the_clock_sampler_is_armed_in_the_running_state():
    assert control.initial_conditions(NETLIST, registers(), 1.8)[-1].startswith(".ic v(xdut.xclock.armedb)=0 ")
    disabled = dict.fromkeys(registers(), 0)
    assert control.initial_conditions(NETLIST, disabled, 1.8)[-1].startswith(".ic v(xdut.xclock.armedb)=1.8 ")


def test_a_missing_flop_fails():
    netlist = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X47 "))
    with pytest.raises(control.StateError, match=r"settle_lfsr\[9\]"):
        control.flops(netlist)


def test_two_flops_on_one_register_bit_fail():
    netlist = NETLIST.replace("enable VSS VSS VDD VDD settle_lfsr_9 sky130", "enable VSS VSS VDD VDD settle_lfsr_8 sky130")
    with pytest.raises(control.StateError, match="both hold"):
        control.flops(netlist)


def test_a_flop_on_an_unknown_net_fails():
    netlist = NETLIST.replace("VDD VDD settle_done sky130_fd_sc_hd__dfrtn_1", "VDD VDD n99 sky130_fd_sc_hd__dfrtn_1")
    with pytest.raises(control.StateError, match="n99"):
        control.flops(netlist)


def test_a_flop_with_a_pin_missing_fails():
    netlist = NETLIST.replace("X51 logic_clock n60 enable", "X51 logic_clock enable")
    with pytest.raises(control.StateError, match="7 pins"):
        control.flops(netlist)


def test_a_netlist_without_fd_ctrl_fails():
    with pytest.raises(control.StateError, match="fd_ctrl"):
        control.flops(NETLIST.replace(".subckt fd_ctrl", ".subckt fd_other"))


def test_a_register_bit_beyond_its_width_is_no_register():
    with pytest.raises(control.StateError):
        control.register_bit("settle_match_3")


# decoded outputs and the check of the levels read

def test_outputs_decode_the_code():
    levels = control.outputs(registers(), 5)
    assert [levels[f"SEL{tap}"] for tap in range(16)] == [int(tap == 5) for tap in range(16)]
    assert [levels[f"CB{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert levels["DIVEN"] == 1 and levels["CLKEN"] == 1


def test_outputs_are_low_with_the_divider_off():
    levels = control.outputs(dict(registers(), DIVEN=0), 15)
    assert not any(levels[f"SEL{tap}"] for tap in range(16))
    assert not any(levels[f"CB{bit}"] for bit in range(4))


def test_a_code_out_of_range_fails():
    with pytest.raises(control.StateError):
        control.outputs(registers(), 16)


def test_probes_name_fd_top_nets_and_the_flops_inside_fd_ctrl():
    probes = control.probes(NETLIST, registers(), 0)
    assert probes["xdut.diven"] == 1 and probes["xdut.sel0"] == 1 and probes["xdut.sel1"] == 0
    assert probes["xdut.xctrl.settle_lfsr_4"] == 1 and probes["xdut.xctrl.settle_lfsr_9"] == 0
    assert "xdut.xctrl.diven" not in probes
    assert len(probes) == 22 + 15


def test_levels_as_expected_give_no_error():
    expected = {"xdut.diven": 1, "xdut.sel1": 0}
    assert control.state_errors(expected, {"xdut.diven": [True, True], "xdut.sel1": [False, False]}) == []


def test_one_wrong_level_is_named():
    expected = {"xdut.diven": 1, "xdut.sel1": 0}
    wrong = control.state_errors(expected, {"xdut.diven": [True, True], "xdut.sel1": [False, True]})
    assert wrong == ["xdut.sel1 is not 0"]


def test_a_node_not_read_fails():
    with pytest.raises(control.StateError, match="xdut.sel1"):
        control.state_errors({"xdut.sel1": 0}, {"xdut.diven": [True]})


def test_a_node_without_levels_fails():
    with pytest.raises(control.StateError, match="no level"):
        control.state_errors({"xdut.sel1": 0}, {"xdut.sel1": []})


# the include of the plain decks

def test_committed_include_is_what_the_generator_writes(tmp_path):
    output = tmp_path / "running_state.sp"
    control.write_include("ip/fd_ctrl.sp", "rtl/fd_ctrl.sv", output)
    committed = control.ROOT / "benches" / "running_state.sp"
    assert committed.read_text() == output.read_text()
