Gain {{typ gain}} dB on commit {{commit}}, chopped {{typ chop:gain}} dB ({{min chop:gain}} to {{max chop:gain}}) on commit {{commit chop}}.
