python model_runs.py
