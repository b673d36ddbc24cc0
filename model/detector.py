"""PFD and bang-bang detector timing."""


class Detector:
    """offset: BBPD zero minus PFD zero; metastable: half-width of the BBPD's undecided window.

    With matched UP and DN currents the overlap of the two pulses cancels in
    vring, so it moves no phase in this model. It is kept for the pulse record.
    """

    def __init__(self, detector_params):
        self.offset = float(detector_params["offset"])
        self.overlap = float(detector_params["overlap"])
        self.metastable = float(detector_params["metastable"])
