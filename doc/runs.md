# Recorded runs

Every figure below comes from the transistor-level converter on the schematic netlists, with the
estimated wire loads of the cells. None comes from an extracted layout or from the model, neither
of which exists yet.

RUNS_BODY
