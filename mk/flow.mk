# Logic through the kit's stock OpenROAD flow

.PHONY: flow launch

# route and time the logic in build/flow
flow: venv
	$(VENV_PYTHON) benches/flow.py --work build/flow

# route the logic and write the lane's launch delays from its clock-to-output
launch: venv
	$(VENV_PYTHON) benches/flow.py --work build/flow --launch flow/launch_delay.txt
