# Model values read from the kit
import math
import re
from dataclasses import dataclass

from moopa.pdk import KIT, Kit


class ModelError(ValueError):
    """A value the sizing needs is not in the kit's model files."""


@dataclass(frozen=True)
class Mismatch:
    vth: float        # V um, one sigma of one device's VTH times sqrt(W L)
    current: float    # um, one sigma of the current factor times sqrt(W L)
    width: float      # um, one sigma of W
    length: float     # um, one sigma of L


@dataclass(frozen=True)
class ResistorMismatch:
    sheet: float      # % um, one sigma of the sheet resistance times sqrt(W L)
    width: float      # um, one sigma of W times sqrt(L)
    length: float     # um, one sigma of L times sqrt(W)


class KitModels:
    """Mismatch coefficients and passive corners from the kit's ngspice models."""

    def __init__(self, kit_name=KIT):
        self.folder = Kit(kit_name).root / "libs.tech" / "ngspice" / "models"
        mismatch = self._read("sg13g2_moslv_mismatch.lib")
        self.mismatch = {device: Mismatch(self._param(mismatch, "sg13g2_lv_%s_delvto_mm" % device),
                                          self._param(mismatch, "sg13g2_lv_%s_factuo_mm" % device),
                                          self._param(mismatch, "sg13g2_lv_%s_dw_mm" % device) * 1e6,
                                          self._param(mismatch, "sg13g2_lv_%s_dl_mm" % device) * 1e6)
                         for device in ("nmos", "pmos")}

        # Read the rppd sheet resistance of each corner and its model
        corners = self._read("cornerRES.lib")
        self.rppd_sheet = {corner: self._param(self._section(corners, "res_" + corner), "rsh_rppd")
                           for corner in ("typ", "bcs", "wcs")}
        resistors = self._read("resistors_mod.lib")
        rppd = self._subcircuit(resistors, "rppd")
        self.rppd_width_gain = self._param(rppd, "weff", expression=r"w\s*\+\s*([0-9.eE+-]+)") * 1e6
        self.rppd_xw = self._param(rppd, "xw")
        self.rppd_end = self._param(rppd, "rzspec")
        self.rppd_extracted_end = self._param(rppd, "rqrc")
        self.rppd_kappa = self._param(rppd, "kappa")
        self.rppd_bend_length = self._param(rppd, "ps") * 1e6
        self.rppd_tc1 = self._param(rppd, "tc1")
        self.rppd_tc2 = self._param(rppd, "tc2")
        self.rppd_end_tc1 = self._param(rppd, "tc1rc")

        # Read the rppd mismatch of R3-CMC, which the mismatch library switches on
        rppd = self._subcircuit(self._read("resistors_mod_mismatch.lib"), "rppd")
        if self._param(rppd, "sw_mman") != 1:
            raise ModelError("resistors_mod_mismatch.lib does not switch on the mismatch of rppd (sw_mman)")
        self.rppd_mismatch = ResistorMismatch(self._param(rppd, "smm_rsh"), self._param(rppd, "smm_w"),
                                              self._param(rppd, "smm_l"))

        # Read the MIM capacitance per area of each corner and per perimeter
        corners = self._read("cornerCAP.lib")
        self.cmim_area = {}
        for corner in ("typ", "bcs", "wcs"):
            text = self._section(corners, "cap_" + corner)
            found = re.search(r"\.param\s+cap_carea\s*=\s*(?:([0-9.]+)\s*\*\s*)?([0-9.eE+-]+)", text)
            if not found:
                raise ModelError("cornerCAP.lib, section cap_%s, has no cap_carea" % corner)
            self.cmim_area[corner] = float(found.group(1) or 1) * float(found.group(2))
        perimeter = re.search(r"CJSW\s*=\s*([0-9.eE+-]+)", self._read("capacitors_mod.lib"))
        if not perimeter:
            raise ModelError("capacitors_mod.lib has no CJSW of the MIM model")
        self.cmim_perimeter = float(perimeter.group(1))

    def _read(self, name):
        path = self.folder / name
        if not path.is_file():
            raise ModelError("kit model file %s is missing" % path)
        return path.read_text()

    def _section(self, text, name):
        found = re.search(r"^\.LIB\s+%s\s*$(.*?)^\.ENDL" % re.escape(name), text, re.M | re.S | re.I)
        if not found:
            raise ModelError("kit library section %s is missing" % name)
        return found.group(1)

    def _subcircuit(self, text, name):
        found = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % re.escape(name), text, re.M | re.S | re.I)
        if not found:
            raise ModelError("kit subcircuit %s is missing" % name)
        return found.group(1)

    def _param(self, text, name, expression=r"([0-9.eE+-]+)"):
        found = re.search(r"\b%s\s*=\s*%s" % (re.escape(name), expression), text)
        if not found:
            raise ModelError("kit model value %s is missing" % name)
        try:
            return float(found.group(1))
        except ValueError:
            raise ModelError("kit model value %s is not a number (%s)" % (name, found.group(1)))

    def rppd_body(self, w, l, corner="typ", bends=0):
        """Resistance in ohms at 27 C of an rppd of w and l in um with b bends, between its contact ends."""
        length = (bends + 1) * l + (2 / self.rppd_kappa * (w + self.rppd_width_gain) + self.rppd_bend_length) * bends
        return self.rppd_sheet[corner] * length / (w + self.rppd_width_gain + self.rppd_xw)

    def rppd(self, w, l, corner, temp, bends=0, postsim=False):
        """Resistance in ohms of an rppd of w and l in um with b bends, both contact ends included.

        With postsim, as Magic's extraction with resistance writes it, the share of each end that the
        extracted wiring already holds is left out."""
        end = self.rppd_end - (self.rppd_extracted_end if postsim else 0)
        ends = 2 * end / (w * 1e-6)
        delta = temp - 27
        return (self.rppd_body(w, l, corner, bends) * (1 + self.rppd_tc1 * delta + self.rppd_tc2 * delta ** 2)
                + ends * (1 + self.rppd_end_tc1 * delta))

    def rppd_length(self, resistance, w, corner="typ"):
        """Length in um of a straight rppd of width w with the given resistance at 27 C."""
        ends = 2 * self.rppd_end / (w * 1e-6)
        return (resistance - ends) * (w + self.rppd_width_gain + self.rppd_xw) / self.rppd_sheet[corner]

    def rppd_sigma(self, w, l, segments):
        """Relative one sigma at typ, 27 C of equal straight rppd segments of w and l in um joined in series.

        R3-CMC varies each segment on its own. The sheet resistance moves by smm_rsh / sqrt(L W) percent,
        W by smm_w / sqrt(L) and L by smm_l / sqrt(W), where W is the width that the kit's subcircuit hands
        the model (drawn plus its width gain) and L the drawn length. The contact ends don't vary.
        """
        mismatch = self.rppd_mismatch
        model_width = w + self.rppd_width_gain
        variance = ((0.01 * mismatch.sheet) ** 2 / (l * model_width)
                    + mismatch.width ** 2 / (l * (model_width + self.rppd_xw) ** 2)
                    + mismatch.length ** 2 / (model_width * l ** 2))
        body = self.rppd_body(w, l)
        return body * math.sqrt(variance / segments) / self.rppd(w, l, "typ", 27)

    def cmim(self, w, l, corner):
        """Capacitance in F of one cap_cmim of w and l in um."""
        return self.cmim_area[corner] * w * l + self.cmim_perimeter * 2 * (w + l)
