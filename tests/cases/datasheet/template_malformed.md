# Test sheet

Broken: {{typ threshold}.
