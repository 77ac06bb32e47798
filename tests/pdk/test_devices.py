"""The kit's device facts (pdk/devices.py) as the installed kit states them, and the blocks' sizing
taking them from there (each kit fact once)."""
import pytest

from olswapdac.blocks.amp import sizing as amp_sizing
from olswapdac.blocks.stage import sizing as stage_sizing
from olswapdac.pdk import devices

pytestmark = pytest.mark.spice       # reads the kit's model libraries


@pytest.mark.parametrize("name", devices.SOURCES)
def test_fact_is_the_kits(name):
    assert devices.from_kit()[name] == pytest.approx(getattr(devices, name), rel=1e-12)


def test_a_kit_that_says_otherwise_fails(monkeypatch, tmp_path):
    """kit_param reads the library it is given: a library stating another sheet resistance is seen."""
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n  .param rsh_rppd  = 261.0\n.ENDL\n")
    monkeypatch.setattr(devices, "models_dir", lambda: tmp_path)
    assert devices.kit_param("cornerRES.lib", ".LIB res_typ", "rsh_rppd") == 261.0 != devices.RPPD_RSH
    assert devices.kit_param("cornerRES.lib", ".LIB res_typ", "rsh_rhigh") is None


def test_name_must_stand_alone():
    """'smm_rsh' is not read out of 'nsmm_rsh' (the rppd mismatch section states both)."""
    assert devices.kit_param("resistors_mod_mismatch.lib", ".subckt rppd", "smm_rsh") == 1.5


def test_blocks_take_the_kits_facts():
    assert (amp_sizing.RSH_RPPD, amp_sizing.RZ_RPPD, amp_sizing.C_MIM, amp_sizing.KAPPA) == \
        (devices.RPPD_RSH, devices.RPPD_RZSPEC, devices.CMIM_CAREA, devices.RPPD_KAPPA)
    assert stage_sizing.rppd_rzspec() == pytest.approx(devices.RPPD_RZSPEC * 1e6)
    assert devices.hv_cox() == pytest.approx(4.65e-15, rel=1e-3)
    # the design estimates that are not kit facts stay within their stated distance of them
    assert stage_sizing.RSH_RPPD / devices.RPPD_RSH - 1 == pytest.approx(0.019, abs=0.001)
    assert stage_sizing.CMIM / devices.CMIM_CAREA - 1 == pytest.approx(0.004, abs=0.0005)
    assert stage_sizing.KIT_COX < amp_sizing.COX < devices.hv_cox()
