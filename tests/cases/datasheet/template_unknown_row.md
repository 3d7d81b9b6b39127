# Test sheet

Unknown: {{typ nosuchrow}}.
