# Test sheet

Unit: {{unit awaited_later}}.
