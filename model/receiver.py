from dataclasses import dataclass

from .chain import baseband_level, threshold_range
from .clock import worst_sample_offset
from .detector import detector_level, rfin_amplitude
from .frame import bit_errors, detection_probability, false_alarm_probability, log10_q


@dataclass
class Receiver:
    match_gain: float
    detector_scale: float
    detector_slope: float
    thermal_voltage: float
    design_threshold: float
    trimmed_threshold: float
    threshold_step: float
    chain_gain: float
    chain_limit: float
    noise: float
    clock: list

    def one_level(self, power_dbm):
        amplitude = rfin_amplitude(power_dbm, self.match_gain)
        return detector_level(amplitude, self.detector_scale, self.detector_slope, self.thermal_voltage)

    def baseband(self, power_dbm):
        """'1' level at the comparator input of this part, at its own trimmed threshold."""
        return baseband_level(self.one_level(power_dbm), self.trimmed_threshold, self.chain_gain, self.chain_limit)

    def thresholds(self):
        return threshold_range(self.design_threshold, self.threshold_step)

    def detection(self, power_dbm, signature, tolerance):
        """Worst P_D over the thresholds that a trimmed part can have."""
        one = self.one_level(power_dbm)
        return min(detection_probability(signature, *bit_errors(one, level, self.noise), tolerance)
                   for level in self.thresholds())

    def false_alarm(self, signature, tolerance):
        """Worst false-alarm probability over the thresholds that a trimmed part can have."""
        return max(false_alarm_probability(signature, bit_errors(0.0, level, self.noise)[1], tolerance)
                   for level in self.thresholds())

    def false_alarm_bound_log10(self):
        """log10 of p_01 at the lowest threshold a trimmed part can have, which bounds the false alarm:
        a noise-started check wakes only if its first sample reads '1'."""
        return log10_q(min(self.thresholds()) / self.noise)

    def sample_offset(self):
        return worst_sample_offset(self.clock)
