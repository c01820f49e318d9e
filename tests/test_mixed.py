import pytest

from modalvref.sim import mixed, spice

PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__pfet_01v8_lvt"
VBE_TOLERANCE = 0.05e-3
CURRENT_TOLERANCE = 1e-3
NAMES = ["vbe", "id_nfet", "id_pfet"]

# one pnp unit at 50 nA, an nfet and an lvt pfet at 0.5 V on gate and drain
BODY = [f"xq 0 0 e {PNP}", "ie 0 e 50n",
        f"xn dn gn 0 0 {NFET} w=1 l=2", "vdn dn 0 0.5", "vgn gn 0 0.5",
        f"xp dp gp 0 0 {LVT} w=0.42 l=0.35", "vdp dp 0 -0.5", "vgp gp 0 -0.5",
        ".control", "op", "let vbe = v(e)", "let id_nfet = -i(vdn)", "let id_pfet = i(vdp)",
        "print vbe id_nfet id_pfet", ".endc", ".end"]


def _bench(header, folder):
    log = spice.run("\n".join(["* pnp, nfet and lvt pfet", header.rstrip("\n"), *BODY]), folder, "bench", timeout=300)
    return spice.need(spice.values(log), NAMES)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return {corner: _bench(spice.header(corner, 27), folder / corner) for corner in ("tt", "ss", "ff")}


@pytest.mark.parametrize("mos_corner, pnp_corner", [("tt", "ss"), ("tt", "ff"), ("ss", "tt")])
def test_devices_follow_their_own_corner(plain, tmp_path, mos_corner, pnp_corner):
    found = _bench(mixed.header(mos_corner, pnp_corner, 27, folder=tmp_path / "library"), tmp_path / "run")

    # the two corners must differ well beyond the tolerances, or the check proves nothing
    assert abs(plain[pnp_corner]["vbe"] - plain[mos_corner]["vbe"]) > 4 * VBE_TOLERANCE
    for name in ("id_nfet", "id_pfet"):
        assert abs(plain[pnp_corner][name] / plain[mos_corner][name] - 1) > 10 * CURRENT_TOLERANCE

    assert abs(found["vbe"] - plain[pnp_corner]["vbe"]) < VBE_TOLERANCE
    for name in ("id_nfet", "id_pfet"):
        assert abs(found[name] / plain[mos_corner][name] - 1) < CURRENT_TOLERANCE


@pytest.mark.parametrize("mos_corner, pnp_corner", [("nokit", "tt"), ("tt", "nokit")])
def test_unknown_corner_fails(tmp_path, mos_corner, pnp_corner):
    with pytest.raises(spice.SpiceError, match="nokit"):
        mixed.header(mos_corner, pnp_corner, 27, folder=tmp_path)
    assert not any(tmp_path.iterdir())
