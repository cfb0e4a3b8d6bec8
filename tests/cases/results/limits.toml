[[spec]]
name = "delay_steps_positive"
figure = "delay.min_step_ps"
min = 0.1
about = "every step positive"

[[spec]]
name = "model_agreement"
figure = "access.model_error_pct"
max = 10
about = "model against transistors"
