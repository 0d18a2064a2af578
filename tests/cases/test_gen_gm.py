import pytest

from cells import gen_gm

SOURCE = (gen_gm.CELLS / "gm_cell.spice").read_text()


def widths(text):
    found = {}
    for line in text.splitlines():
        if line.upper().startswith("X"):
            found[line.split()[0]] = float(gen_gm.parameters(line)["w"])
    return found


def test_scale_moves_every_device():
    base = widths(SOURCE)
    scaled = widths(gen_gm.scaled_cell(SOURCE, "gm_twice", 2.0))
    for name, width in base.items():
        assert scaled[name] == pytest.approx(2 * width, rel=0.02)


def test_degeneration_moves_only_the_degeneration_devices():
    base = widths(SOURCE)
    scaled = widths(gen_gm.scaled_cell(SOURCE, "gm_test", 2.0, degeneration=0.5))
    for name in ("XMDP", "XMDN"):
        assert scaled[name] == pytest.approx(base[name], rel=0.02)
    for name in ("XMP", "XMN", "XMTP", "XMFP", "XMLP"):
        assert scaled[name] == pytest.approx(2 * base[name], rel=0.02)


def test_degeneration_devices_are_the_ones_between_the_sources():
    lines = [line for line in SOURCE.splitlines() if line.upper().startswith("X")]
    picked = sorted(line.split()[0] for line in lines if gen_gm.degeneration_device(line))
    assert picked == ["XMDN", "XMDP"]


def test_target_without_its_degeneration_is_refused(tmp_path, monkeypatch):
    targets = tmp_path / "cell_targets.json"
    targets.write_text('{"gm_in": {"scale": 2.0}, "gm_half": 0.5, "gm_damp1": 0.4, "gm_damp2": 0.4}')
    monkeypatch.setattr(gen_gm, "TARGETS", targets)
    monkeypatch.setattr(gen_gm, "CELLS", tmp_path)
    (tmp_path / "gm_cell.spice").write_text(SOURCE)
    with pytest.raises(KeyError):
        gen_gm.main()
