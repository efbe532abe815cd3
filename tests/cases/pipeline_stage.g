# ---------------------------------------------------------------------------
# pipeline_stage.g  --  pipeline-stage controller of the paper's case study
# ---------------------------------------------------------------------------
.model pipeline_stage
.inputs Ri Ai
.outputs Ro Ao
.internal csc0 csc1
.graph
Ri+ Ro+
Ro+ Ao+ Ai+
Ao+ Ri- csc0-
Ri- Ao-
Ao- Ri+
csc0- Ao- Ro-
Ai+ csc1-
csc1- Ro-
Ro- Ai-
Ai- csc1+
csc1+ csc0+
csc0+ Ro+
.marking { <Ao-,Ri+> <csc0+,Ro+> }
.end
