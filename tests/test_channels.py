import numpy as np
import pytest

from chathresh import channels


def test_fine_bits_are_offset_binary_msb_first():
    assert channels.fine_bits(8) == [1, 0, 0, 0]
    assert channels.fine_bits(5) == [0, 1, 0, 1]
    assert channels.fine_bits(15) == [1, 1, 1, 1]


@pytest.mark.parametrize("fine", [-1, 16, 7.5])
def test_fine_bits_refuse_codes_outside_four_bits(fine):
    with pytest.raises(channels.ChannelsError):
        channels.fine_bits(fine)


def test_extra_channels_wire_each_comparator_to_its_own_bias_and_bits():
    lines = channels.extra_channels([8, 3, 15])
    comparators = [line for line in lines if line.startswith("xcmp")]
    assert comparators[0].split()[:7] == ["xcmp1", "vdda", "0", "sig1", "vth", "icmp1", "hit1"]
    assert comparators[2].split()[5] == "icmp3"
    assert "vf2_3 f2_3 0 {vddl*0}" in lines and "vf2_0 f2_0 0 {vddl*1}" in lines
    assert "vf1_3 f1_3 0 {vddl*1}" in lines and "vf1_2 f1_2 0 {vddl*0}" in lines


def test_extra_channels_need_three_codes():
    with pytest.raises(channels.ChannelsError):
        channels.extra_channels([8, 8])


def test_nodesets_of_the_comparator_are_repeated_for_each_channel():
    text = "\n".join([
        ".if (vdd < 3.15)",
        ".nodeset v(xch.xcore.xcmp.fn)=1.462",
        ".nodeset v(xch.xcore.xdac.s)=2.1",
        ".else",
        ".nodeset v(xch.xcore.xcmp.fn)=1.5",
        ".endif",
    ])
    out = channels.extra_nodesets(text).splitlines()
    assert out.count(".nodeset v(xcmp2.fn)=1.462") == 1
    assert out.count(".nodeset v(xcmp3.fn)=1.5") == 1
    assert ".nodeset v(xch.xcore.xdac.s)=2.1" in out
    assert not any(line.startswith(".nodeset v(xcmp1.s)") for line in out)
    assert out.index(".nodeset v(xcmp1.fn)=1.5") > out.index(".else")


def test_nodesets_without_the_comparator_fail():
    with pytest.raises(channels.ChannelsError):
        channels.extra_nodesets(".nodeset v(xch.xcore.xdac.s)=2.1\n")


def record(pulses_at):
    time = np.linspace(300e-9, 800e-9, 5001)
    hit = np.zeros_like(time)
    for at in pulses_at:
        hit[(time >= at) & (time < at + 10e-9)] = 3.3
    window = np.where((time > 395e-9) & (time < 500e-9), 1, np.where(time > 695e-9, 2, 3)).astype(float)
    return time, hit, window


def test_count_windows_places_each_firing():
    time, hit, window = record([410e-9, 600e-9, 710e-9, 730e-9])
    assert channels.count_windows(time, hit, window, 3.3) == (1, 2, 1)


def test_count_windows_reads_half_swing_as_no_firing():
    time, hit, window = record([410e-9])
    assert channels.count_windows(time, hit / 2, window, 3.3) == (0, 0, 0)


def test_count_windows_fail_on_garbled_records():
    time, hit, window = record([410e-9])
    with pytest.raises(channels.ChannelsError):
        channels.count_windows(time, hit[:-1], window, 3.3)
    with pytest.raises(channels.ChannelsError):
        channels.count_windows(time, hit, np.full_like(window, 3.0), 3.3)
    with pytest.raises(channels.ChannelsError):
        channels.count_windows(time, hit, window, 0.0)
