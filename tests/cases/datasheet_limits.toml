# Locked rows for the datasheet tests
kind = "models"

[[spec]]
name = "gain"
figure = "sparam.gain_db"
min = 10
unit = "dB"
about = "Gain at code 0"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 7
unit = "dB"
about = "Noise figure at code 0"

[[spec]]
name = "step"
figure = "steps.step_db"
min = 2.4
max = 3.6
unit = "dB"
about = "Each adjacent step"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "logic_bench"
figure = "seqsim.failures"
max = 0
about = "Sequencer bench failures"
