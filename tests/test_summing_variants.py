import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import summing_variants as variants  # noqa: E402

SUM_STAGE = (ROOT / "spice" / "sum_stage.spice").read_text()
DAC = (ROOT / "spice" / "dac.spice").read_text()
ARRAY = """.subckt cell_array vdda vss vbp vbc s d ps_t[0] pd_t[0]
XMST[0] src_t[0] vbp vdda vdda sg13_hv_pmos w=24u l=8u ng=16 m=1
XMCT[0] csc_t[0] vbc src_t[0] vdda sg13_hv_pmos w=16u l=1u ng=4 m=1
XMWST[0] s ps_t[0] csc_t[0] vdda sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends
"""


def test_plain_shorts_cg_s_and_keeps_the_rest():
    plain = variants.sum_stage(SUM_STAGE, plain=True)
    assert "xcgs " not in plain and "vcgs_short s vth 0" in plain
    assert "xcgd vss gd d d sg13_hv_pmos" in plain and "xas vdda vss ivs s drive_s ibs fc_amp" in plain
    assert plain.count("l={30.6e-6*rl_scale}") == 4


def test_summing_copy_keeps_cg_s():
    summing = variants.sum_stage(SUM_STAGE, plain=False)
    assert "xcgs vth gs s s sg13_hv_pmos w=128u l=0.5u ng=16 m=1" in summing
    assert "vcgs_short" not in summing


def test_changed_sum_stage_fails():
    with pytest.raises(variants.VariantError):
        variants.sum_stage(SUM_STAGE.replace("xcgs vth gs s s", "xcgs vth gs s vdda"), plain=True)


def test_dac_copy_points_at_its_own_files(tmp_path):
    text = variants.dac(DAC, ROOT, tmp_path, nocasc=True)
    assert f".include {tmp_path / 'sum_stage.spice'}" in text
    assert f".include {tmp_path / 'cell_array_nocasc.spice'}" in text
    assert "+ cell_array_nocasc" in text and "rl_scale={rl_scale}" in text
    with pytest.raises(variants.VariantError):
        variants.dac(DAC.replace("+ params: et=0", "+ params: et=1"), ROOT, tmp_path, nocasc=False)


def test_cascodes_shorted_and_counted():
    cascodes = [f"XMCT[{k}] csc_t[{k}] vbc src_t[{k}] vdda sg13_hv_pmos w=16u l=1u ng=4 m=1" for k in range(69)]
    text = variants.cell_array(ARRAY.replace(ARRAY.splitlines()[2], "\n".join(cascodes)))
    assert ".subckt cell_array_nocasc " in text
    assert "vMCT68 csc_t[68] src_t[68] 0" in text and "vbc src_t" not in text
    assert "XMWST[0] s ps_t[0] csc_t[0]" in text
    with pytest.raises(variants.VariantError):
        variants.cell_array(ARRAY)
