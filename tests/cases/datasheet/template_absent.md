# Test sheet

Absent: {{typ absent}}.
