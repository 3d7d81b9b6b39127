# Test sheet

| Row | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|
| gain | {{min gain}} | {{typ gain}} | {{max gain}} | {{unit gain}} | {{limit gain}} |
| threshold | {{min threshold}} | {{typ threshold}} | {{max threshold}} | {{unit threshold}} | {{limit threshold}} |
| current | {{min current}} | {{typ current}} | {{max current}} | {{unit current}} | {{limit current}} |

Awaited: {{typ awaited}}, {{max awaited_later}}. {{not_measured}} Run {{commit}}, {{netlists}}.
