from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from lilcent import devices, environment

KIT = environment.kit_root("ihp-sg13g2")
KLAYOUT = environment.program("klayout", "devices")


def variant(w, l=0.13):
    return {"name": devices.variant_name("nmos", w, l), "kind": "nmos", "w": w, "l": l}


def test_missing_pcell_library_fails(tmp_path):
    kit = tmp_path / "kit"
    (kit / "libs.tech" / "klayout").mkdir(parents=True)
    output = tmp_path / "devices.gds"
    with pytest.raises(devices.DevicesError, match="SG13_dev"):
        devices.generate([variant(0.25)], output, kit, KLAYOUT)
    assert not output.exists()


def test_finger_has_contacts(tmp_path):
    output = devices.generate([variant(0.25)], tmp_path / "devices.gds", KIT, KLAYOUT)
    cell = {cell.name: cell for cell in gdstk.read_gds(output).cells}["nmos_w0p25_l0p13"]
    assert cell.get_polygons(layer=6, datatype=0)


def test_finger_without_contacts_fails(tmp_path):
    output = tmp_path / "devices.gds"
    with pytest.raises(devices.DevicesError, match="no Cont shapes"):
        devices.generate([variant(0.255)], output, KIT, KLAYOUT)
    assert not output.exists()


def test_builds_at_once_keep_apart(tmp_path):
    """Four device steps at once, as signoff's fault builds run; each must register the library."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        done = list(pool.map(lambda index: devices.generate([variant(0.5)], tmp_path / f"{index}" / "devices.gds",
                                                            KIT, KLAYOUT), range(4)))
    assert all(path.is_file() for path in done)
