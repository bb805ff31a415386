from model.sense import (cell_split, fit_regeneration, latch_split, misread_probability, offset_sigma,
                         resolution_time, total_sigma, unresolved_split, worst_corner)

__all__ = ["cell_split", "fit_regeneration", "latch_split", "misread_probability", "offset_sigma",
           "resolution_time", "total_sigma", "unresolved_split", "worst_corner"]
