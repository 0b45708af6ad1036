# ===========================================================================
# mismatch.py
# Random device mismatch from the kit's model
# ===========================================================================
import math
import numbers
from dataclasses import dataclass

KIT = "sky130"

# sw_mm_vth0_sky130_fd_pr__<model> in libs.tech/combined/continuous/models_global.spice, in V um
NFET_01V8_MATCHING     = 3.356e-03
PFET_01V8_MATCHING     = 5.856e-03
NFET_01V8_LVT_MATCHING = 5.456e-03
PFET_01V8_LVT_MATCHING = 1.089e-02

# The FET subcircuits of continuous/models_fet.spice keep their mulu0 and
# deltox mismatch lines commented out, so the kit draws no beta mismatch.
BETA_MATCHING = 0.0

# .param mismatch_factor of the nine _mm sections of sky130.lib.spice
MISMATCH_FACTOR = 1.0

# sky130_fd_pr__nfet_01v8 alone draws its mismatch inside swx_vth, which its
# delvto line scales by 1 + slope (reference / size - 1) in L, W and W L, so a
# small device has more: 4.1 times at W 0.42 um, L 0.15 um. The other three
# models add their draw after that scaling.
REFERENCE_LENGTH       = 8.0
REFERENCE_WIDTH        = 7.0
REFERENCE_AREA         = 56.0
NFET_01V8_LENGTH_SLOPE = 0.008
NFET_01V8_WIDTH_SLOPE  = 0.035
NFET_01V8_AREA_SLOPE   = 0.001


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Matching:
    threshold: float
    beta: float = BETA_MATCHING
    slopes: tuple = (0.0, 0.0, 0.0)


MATCHING = {
    KIT: {
        "nfet_01v8":     Matching(NFET_01V8_MATCHING,
                                  slopes=(NFET_01V8_LENGTH_SLOPE, NFET_01V8_WIDTH_SLOPE,
                                          NFET_01V8_AREA_SLOPE)),
        "pfet_01v8":     Matching(PFET_01V8_MATCHING),
        "nfet_01v8_lvt": Matching(NFET_01V8_LVT_MATCHING),
        "pfet_01v8_lvt": Matching(PFET_01V8_LVT_MATCHING),
    },
}


@dataclass(frozen=True)
class Sigmas:
    threshold: float
    beta: float


# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------
def matching(model, kit_name=KIT):
    if kit_name not in MATCHING:
        raise MismatchError(f"kit {kit_name!r} has no mismatch figures; jiago draws for "
                            f"{', '.join(MATCHING)}")
    models = MATCHING[kit_name]
    if model not in models:
        raise MismatchError(f"model {model!r} has no mismatch figures in kit {kit_name!r}; "
                            f"known models are {', '.join(models)}")
    return models[model]


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{name} = {value!r} is not a positive number")
    return float(value)


# ---------------------------------------------------------------------------
# Sigmas
# ---------------------------------------------------------------------------
def size_factor(slopes, width, length):
    length_slope, width_slope, area_slope = slopes
    return ((1 + length_slope * (REFERENCE_LENGTH / length - 1))
            * (1 + width_slope * (REFERENCE_WIDTH / width - 1))
            * (1 + area_slope * (REFERENCE_AREA / (width * length) - 1)))


def sigmas(model, width, length, fingers, kit_name=KIT):
    """Sigma of one device's threshold voltage (V) and of its relative beta,
    for W and L in um per finger and fingers written as mult."""
    found = matching(model, kit_name)
    width = positive("width", width)
    length = positive("length", length)
    fingers = positive("fingers", fingers)

    root_area = math.sqrt(width * length * fingers)
    threshold = (MISMATCH_FACTOR * found.threshold * size_factor(found.slopes, width, length)
                 / root_area)
    return Sigmas(threshold, MISMATCH_FACTOR * found.beta / root_area)


def threshold_sigma(model, width, length, fingers, kit_name=KIT):
    return sigmas(model, width, length, fingers, kit_name).threshold


def beta_sigma(model, width, length, fingers, kit_name=KIT):
    return sigmas(model, width, length, fingers, kit_name).beta


# Simulated at fixed VGS and VDS, pfet_01v8_lvt's current moves less than
# gm times its delvto draw, so this overstates its spread: by 15 % at gm/ID
# 10.5 and 46 % at gm/ID 2.5. The other three models agree within 2 % from
# gm/ID 4.5 up, and read up to 9 % low in strong inversion.
def current_sigma(model, width, length, fingers, gm_id, kit_name=KIT):
    """Sigma of the drain-current mismatch dI/I at a gm/ID in 1/V."""
    found = sigmas(model, width, length, fingers, kit_name)
    gm_id = positive("gm_id", gm_id)
    return math.hypot(gm_id * found.threshold, found.beta)


def device_sigmas(device, kit_name=KIT):
    """Sigmas of a sizing.Device."""
    return sigmas(device.model, device.width, device.length, device.fingers, kit_name)
