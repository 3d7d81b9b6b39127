# Test sheet

Gain {{typ gain}}. {{not_measured}}
