python noise_plot.py
