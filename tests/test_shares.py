import os
import subprocess
import sys

import pytest

from chathresh import shares
from conftest import CASES, ROOT

NETLIST = (CASES / "shares" / "comparator.spice").read_text()


def frozen(text):
    names, last = set(), None
    for line in text.splitlines():
        if not line.startswith("+"):
            last = line.split()[0].lower() if line.split() else None
        if line.endswith("mm_ok=0"):
            names.add(last)
    return names


def test_reads_offset():
    assert shares.read_offset((CASES / "shares" / "offset_good.log").read_text()) == pytest.approx(1.25)


@pytest.mark.parametrize("case", ["offset_failed.log", "offset_garbled.log"])
def test_failed_or_garbled_log_is_refused(case):
    with pytest.raises(shares.SharesError):
        shares.read_offset((CASES / "shares" / case).read_text())


def test_two_figures_are_refused():
    with pytest.raises(shares.SharesError):
        shares.read_offset("offset_mv = 1.0\noffset_mv = 2.0\n")


def test_summary_uses_sample_sigma():
    # 1, 2, 3, 4: mean 2.5, sample sigma 1.291
    mean, sigma, bound = shares.summary([4.0, 1.0, 3.0, 2.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.29099, rel=1e-4)
    assert bound == pytest.approx(2.5 + 3 * 1.29099, rel=1e-4)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_summary_refuses_short_or_missing(values):
    with pytest.raises(shares.SharesError):
        shares.summary(values)


def test_followers_keep_their_draws():
    text, kept = shares.freeze(NETLIST, "followers")
    assert kept == [("comparator", "xmfp"), ("comparator", "xmfn")]
    assert frozen(text) == {"xmsp", "xm1", "xm2", "xrl11", "xrl21", "xrb0"}
    assert "xmfp vss inp fp vdda sg13_hv_pmos w=400u l=1u ng=40 m=1\n" in text.lower()


def test_continued_device_is_frozen_on_its_last_line():
    text, _ = shares.freeze(NETLIST, "loads")
    assert "+ w=120u l=1u ng=12 m=1 mm_ok=0" in text
    assert "XM2 d2 fn tail1 vss sg13_hv_nmos\n" in text


def test_rest_and_bias_take_what_the_others_leave():
    netlist = NETLIST.replace("XMSP fp ibias", "XMBP nb ibias")
    _, rest = shares.freeze(netlist, "rest")
    assert rest == [("comparator", "xmbp")]
    _, bias = shares.freeze(NETLIST, "bias")
    assert bias == [("bias_ota", "xm1"), ("vi_bias", "xrb0")]


def test_all_and_none():
    text, kept = shares.freeze(NETLIST, "all")
    assert "mm_ok" not in text and len(kept) == 9
    text, kept = shares.freeze(NETLIST, "none")
    assert kept == [] and len(frozen(text)) == 8
    assert "cparasitic C=5f mm_ok" not in text and "cap_cmim w=10u l=10u m=1 mm_ok" not in text


def test_group_without_its_devices_is_refused():
    _, kept = shares.freeze(NETLIST, "second")
    with pytest.raises(shares.SharesError):
        shares.check("second", kept)
    _, kept = shares.freeze(NETLIST.replace("XMFN", "XMFX"), "followers")
    with pytest.raises(shares.SharesError):
        shares.check("followers", kept)
    _, kept = shares.freeze(NETLIST, "followers")
    shares.check("followers", kept)


def test_unknown_group_and_stray_device_are_refused():
    with pytest.raises(shares.SharesError):
        shares.freeze(NETLIST, "mirror")
    with pytest.raises(shares.SharesError):
        shares.freeze(NETLIST + "xstray a b vss rppd w=1u l=1u\n", "pair")


def test_script_refuses_a_folder_without_samples(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "offset_shares.py"), str(tmp_path / "x_sample_1"),
                             str(tmp_path / "x_sample_2"), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode != 0
