use std::collections::BTreeSet;
use std::path::Path;

use crate::cap::Level;
use crate::error::{Error, Result};

/// One net of a carry path, in aF. A value is None where the layout or the extraction is missing.
#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub label: String,
    pub estimate: Option<f64>,
    pub extracted: Option<f64>,
    pub counted: bool,
    /// The estimate split by the level of the net's own shapes, in aF.
    pub levels: Vec<(Level, f64)>,
}

/// The counted terms' totals by Lifta's estimate and by Magic's extraction. A total is None when
/// any counted term lacks its value, because a partial sum would pass a budget it cannot show.
pub fn sums(terms: &[Term]) -> (Option<f64>, Option<f64>) {
    let counted: Vec<&Term> = terms.iter().filter(|term| term.counted).collect();
    let estimate = counted.iter().map(|term| term.estimate).sum();
    let extracted = counted.iter().map(|term| term.extracted).sum();
    (estimate, extracted)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Budget {
    Met,
    Missed,
    /// Missed, and the pending list holds the cell's row.
    Open,
    /// Met, but the pending list still holds the cell's row.
    Stale,
}

impl Budget {
    pub fn fails(self) -> bool {
        matches!(self, Budget::Missed | Budget::Stale)
    }
}

/// Magic's sum against the budget, both in fF. A sum equal to the budget meets it.
pub fn judge(sum: f64, budget: f64, listed: bool) -> Budget {
    match (sum > budget, listed) {
        (false, false) => Budget::Met,
        (true, false) => Budget::Missed,
        (true, true) => Budget::Open,
        (false, true) => Budget::Stale,
    }
}

pub fn pending_key(cell: &str) -> String {
    format!("lifta:figure:carry-wiring-{cell}")
}

/// The keys of a pending list, whose rows are `KEY  reason` between blank lines and comments.
pub fn read_pending(path: &Path) -> Result<BTreeSet<String>> {
    let text = crate::error::read_text(path)?;
    parse_pending(path, &text)
}

pub fn parse_pending(path: &Path, text: &str) -> Result<BTreeSet<String>> {
    let mut keys = BTreeSet::new();
    for (index, line) in text.lines().enumerate() {
        let row = line.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }
        match row.split_once(char::is_whitespace) {
            Some((key, reason)) if !reason.trim().is_empty() => {
                if !keys.insert(key.to_string()) {
                    return Err(Error::input(path, index + 1, None, format!("row {key} is listed twice")));
                }
            }
            _ => return Err(Error::input(path, index + 1, None, format!("row {row} has no reason"))),
        }
    }
    Ok(keys)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn term(label: &str, estimate: Option<f64>, extracted: Option<f64>, counted: bool) -> Term {
        Term { label: label.to_string(), estimate, extracted, counted, levels: Vec::new() }
    }

    #[test]
    fn sums_count_only_counted_terms() {
        let terms = [
            term("CIN", Some(2000.0), Some(2100.0), false),
            term("con", Some(2500.0), Some(2400.0), true),
            term("CIN of fa_mirror_1", Some(1000.0), Some(1200.0), true),
        ];
        assert_eq!(sums(&terms), (Some(3500.0), Some(3600.0)));
    }

    #[test]
    fn a_missing_value_leaves_no_sum() {
        let terms = [term("con", Some(2500.0), Some(2400.0), true), term("COUT", Some(400.0), None, true)];
        assert_eq!(sums(&terms), (Some(2900.0), None));
        let terms = [term("con", None, Some(2400.0), true), term("CIN", Some(1.0), None, false)];
        assert_eq!(sums(&terms), (None, Some(2400.0)));
    }

    #[test]
    fn budgets_just_either_side() {
        assert_eq!(judge(2.0, 2.0, false), Budget::Met);
        assert_eq!(judge(2.000001, 2.0, false), Budget::Missed);
        assert_eq!(judge(1.999999, 2.0, false), Budget::Met);
        assert_eq!(judge(2.000001, 2.0, true), Budget::Open);
        assert_eq!(judge(1.999999, 2.0, true), Budget::Stale);
        assert!(Budget::Missed.fails() && Budget::Stale.fails());
        assert!(!Budget::Met.fails() && !Budget::Open.fails());
    }

    #[test]
    fn pending_keys_are_read() {
        let text = "# figures\nhv:logic  no model yet\n\nlifta:figure:carry-wiring-fa_odd_1\tover: 3.4 fF\n";
        let keys = parse_pending(Path::new("pending"), text).unwrap();
        assert!(keys.contains(&pending_key("fa_odd_1")) && keys.contains("hv:logic"), "{keys:?}");
        assert_eq!(keys.len(), 2);
    }

    #[test]
    fn a_garbled_pending_list_names_its_line() {
        for (text, words) in [
            ("hv:logic  no model yet\nlifta:figure:carry-wiring-fa_odd_1\n", "pending:2: row lifta:figure:carry-wiring-fa_odd_1 has no reason"),
            ("hv:logic  one\n# two\nhv:logic  three\n", "pending:3: row hv:logic is listed twice"),
        ] {
            let error = parse_pending(Path::new("pending"), text).unwrap_err().to_string();
            assert_eq!(error, words);
        }
        let error = read_pending(Path::new("tests/cases/carry/no_such_pending")).unwrap_err().to_string();
        assert!(error.starts_with("tests/cases/carry/no_such_pending: "), "{error}");
    }
}
