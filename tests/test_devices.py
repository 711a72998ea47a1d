"""Size guards in front of the kit's PCells."""

import pytest

from polsh.devices import SizeError, check_size

# Least width per finger and least length, in um
MINIMUM = {
    "sg13_lv_nmos": (0.15, 0.13),
    "sg13_lv_pmos": (0.15, 0.13),
    "sg13_hv_nmos": (0.30, 0.45),
    "sg13_hv_pmos": (0.30, 0.40),
}
MODELS = sorted(MINIMUM)


def refused(name, *arguments, **keywords):
    with pytest.raises(SizeError, match=name) as error:
        check_size(name, *arguments, **keywords)
    return str(error.value)


# Small fingers

def test_small_finger_on_10nm_is_accepted():
    check_size("XSMALL", "sg13_lv_nmos", 0.29, 0.13)


def test_small_finger_off_10nm_is_refused():
    assert "10 nm" in refused("XSMALL", "sg13_lv_nmos", 0.295, 0.13)


def test_small_finger_off_10nm_is_refused_per_finger():
    assert "10 nm" in refused("XSMALL", "sg13_lv_pmos", 0.59, 0.13, fingers=2)


def test_finger_of_300nm_and_more_needs_only_5nm():
    check_size("XWIDE", "sg13_lv_nmos", 0.305, 0.13)


# Least sizes of each model

@pytest.mark.parametrize("model", MODELS)
def test_least_finger_width_is_accepted(model):
    width, length = MINIMUM[model]
    check_size("XLEAST", model, 2 * width, length, fingers=2)


@pytest.mark.parametrize("model", MODELS)
def test_finger_under_least_width_is_refused(model):
    width, length = MINIMUM[model]
    message = refused("XNARROW", model, 2 * (width - 0.005), length, fingers=2)
    assert "finger width" in message and "under the PCell's" in message


@pytest.mark.parametrize("model", MODELS)
def test_least_length_is_accepted(model):
    width, length = MINIMUM[model]
    check_size("XLEAST", model, width, length)


@pytest.mark.parametrize("model", MODELS)
def test_length_under_least_is_refused(model):
    width, length = MINIMUM[model]
    message = refused("XSHORT", model, width, length - 0.005)
    assert "length" in message and "under the PCell's" in message


# Grid, model and fingers

def test_width_off_5nm_grid_is_refused():
    assert "5 nm grid" in refused("XGRID", "sg13_lv_nmos", 1.003, 0.13)


def test_width_per_finger_off_5nm_grid_is_refused():
    assert "5 nm grid" in refused("XGRID", "sg13_lv_nmos", 1.005, 0.13, fingers=2)


def test_length_off_5nm_grid_is_refused():
    assert "5 nm grid" in refused("XGRID", "sg13_lv_nmos", 1.0, 0.133)


def test_unknown_model_is_refused():
    assert "nokit_nmos" in refused("XKIT", "nokit_nmos", 1.0, 0.13)


def test_zero_fingers_are_refused():
    assert "ng" in refused("XNONE", "sg13_lv_nmos", 1.0, 0.13, fingers=0)
