# ---------------------------------------------------------------------------
# synth_pipeline_nocsc.g  --  pipeline-stage controller without csc0 and csc1
# ---------------------------------------------------------------------------
.model pipeline_stage_nocsc
.inputs Ri Ai
.outputs Ro Ao
.graph
Ri+ Ro+
Ro+ Ao+ Ai+
Ao+ Ri- Ro-
Ri- Ao-
Ao- Ri+
Ai+ Ro-
Ro- Ai-
Ai- Ro+
.marking { <Ao-,Ri+> <Ai-,Ro+> }
.end
