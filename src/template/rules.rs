//! The kit's DRC rule values, from the KLayout deck's JSON table.

use super::read_source_text;
use super::RULES_USED;
use anyhow::{anyhow, Context, Result};
use serde_json::Value;
use std::collections::BTreeMap;
use std::path::Path;

pub(super) fn read_rules(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = read_source_text(path, "the kit's rule deck")?;
    let deck: Value = serde_json::from_str(&text)
        .with_context(|| format!("the rule deck {} is not JSON", path.display()))?;
    let table = deck
        .get("drc_rules")
        .and_then(|rules| rules.as_object())
        .ok_or_else(|| anyhow!("the rule deck {} has no drc_rules table", path.display()))?;
    let mut rules = BTreeMap::new();
    for name in RULES_USED {
        let value = table
            .get(*name)
            .ok_or_else(|| anyhow!("the rule deck {} has no rule {name}", path.display()))?;
        let number = value.as_f64().ok_or_else(|| {
            anyhow!(
                "the rule deck {} gives {name} as {}, not a number",
                path.display(),
                describe(value)
            )
        })?;
        rules.insert(name.to_string(), number);
    }
    Ok(rules)
}

fn describe(value: &Value) -> String {
    match value {
        Value::Array(_) => "a list".to_string(),
        Value::Object(_) => "a table".to_string(),
        other => other.to_string(),
    }
}
