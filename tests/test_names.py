# Cell-name check tests
import pytest

from driverslice import names


@pytest.fixture(scope="module")
def kit_names():
    return names.kit_cell_names()


@pytest.mark.parametrize("prefix", ["sg13g2_", "SG13G2_", "Sg13G2_acme_"])
def test_kit_namespace_prefix_is_refused(prefix):
    with pytest.raises(names.CellNameError, match="namespace"):
        names.check_prefix(prefix)


@pytest.mark.parametrize("prefix", ["", "acme_", "sg13g2"])
def test_other_prefixes_pass(prefix):
    names.check_prefix(prefix)


def test_prefix_with_a_bad_character_is_refused():
    with pytest.raises(names.CellNameError, match="character"):
        names.check_prefix("acme-")


def test_kit_cell_names_are_read(kit_names):
    assert "sg13g2_inv_4" in kit_names
    assert "sg13g2_iopadinout4ma" in kit_names


def test_name_equal_to_a_kit_cell_is_refused(kit_names):
    with pytest.raises(names.CellNameError, match="SG13G2_INV_4"):
        names.check_names(["slice_inv_x4", "SG13G2_INV_4"], kit_names=kit_names)


def test_own_names_pass(kit_names):
    names.check_names(["slice_inv_x4", "acme_slice_tap"], kit_names=kit_names)


def test_unknown_kit_stops():
    with pytest.raises(names.kit.KitError, match="nokit"):
        names.kit_cell_names("nokit")
