signoff run config.toml --out run
