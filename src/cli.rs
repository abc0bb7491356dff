//! Options of hfo's subcommands.

use anyhow::{bail, Result};
use std::ops::RangeInclusive;
use std::path::PathBuf;

/// One subcommand's options with a value, its switches, and how many plain words it takes
pub struct Command {
    pub name: &'static str,
    pub usage: &'static str,
    pub values: &'static [&'static str],
    pub switches: &'static [&'static str],
    pub words: RangeInclusive<usize>,
}

#[derive(Debug, Default)]
pub struct Arguments {
    values: Vec<(&'static str, String)>,
    switches: Vec<&'static str>,
    pub words: Vec<String>,
}

fn is_option(word: &str) -> bool {
    word.len() > 1 && word.starts_with('-')
}

impl Command {
    /// An unknown or repeated option, an option without its value, and too many or too few
    /// plain words each fail.
    pub fn parse(&self, args: &[String]) -> Result<Arguments> {
        let mut parsed = Arguments::default();
        let mut args = args.iter();
        while let Some(word) = args.next() {
            if !is_option(word) {
                parsed.words.push(word.clone());
                continue;
            }
            if parsed.given(word) {
                bail!("{}: {word} is given twice\n{}", self.name, self.usage);
            }
            if let Some(switch) = self.switches.iter().find(|switch| *switch == word) {
                parsed.switches.push(switch);
                continue;
            }
            let Some(option) = self.values.iter().find(|option| *option == word) else {
                bail!("{}: unknown option {word}; it takes {}\n{}", self.name, self.options(), self.usage);
            };
            match args.next() {
                Some(value) if !is_option(value) => parsed.values.push((option, value.clone())),
                _ => bail!("{}: {word} needs a value\n{}", self.name, self.usage),
            }
        }
        self.check_words(&parsed.words)?;
        Ok(parsed)
    }

    fn options(&self) -> String {
        let options: Vec<&str> = self.values.iter().chain(self.switches).copied().collect();
        if options.is_empty() {
            "no option".to_string()
        } else {
            options.join(", ")
        }
    }

    fn check_words(&self, words: &[String]) -> Result<()> {
        let (least, most) = (*self.words.start(), *self.words.end());
        if words.len() > most {
            bail!("{}: {} is more than it takes; {}\n{}", self.name, words[most], self.taken(), self.usage);
        }
        if words.len() < least {
            bail!("{}: {} given, but {}\n{}", self.name, count(words.len()), self.taken(), self.usage);
        }
        Ok(())
    }

    fn taken(&self) -> String {
        let (least, most) = (*self.words.start(), *self.words.end());
        match (least, most) {
            (0, 0) => "it takes no word besides its options".to_string(),
            _ if least == most => format!("it takes {}", count(most)),
            _ => format!("it takes {least} to {most} words"),
        }
    }
}

fn count(words: usize) -> String {
    match words {
        0 => "no word".to_string(),
        1 => "one word".to_string(),
        _ => format!("{words} words"),
    }
}

impl Arguments {
    fn given(&self, option: &str) -> bool {
        self.values.iter().any(|(name, _)| *name == option) || self.switches.contains(&option)
    }

    pub fn value(&self, option: &str) -> Option<&str> {
        self.values.iter().find(|(name, _)| *name == option).map(|(_, value)| value.as_str())
    }

    pub fn path(&self, option: &str) -> Option<PathBuf> {
        self.value(option).map(PathBuf::from)
    }

    pub fn path_or(&self, option: &str, default: impl Into<PathBuf>) -> PathBuf {
        self.path(option).unwrap_or_else(|| default.into())
    }

    pub fn switch(&self, option: &str) -> bool {
        self.switches.contains(&option)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBERTY: Command = Command {
        name: "liberty",
        usage: "usage: hfo liberty CORNER [--build DIR] [--check]",
        values: &["--build", "--plan"],
        switches: &["--check"],
        words: 1..=1,
    };

    const CELLS: Command = Command { name: "cells", usage: "usage: hfo cells [--plan FILE]", values: &["--plan"], switches: &[], words: 0..=0 };

    fn parse(command: &Command, args: &[&str]) -> Result<Arguments> {
        command.parse(&args.iter().map(|arg| arg.to_string()).collect::<Vec<_>>())
    }

    fn error(command: &Command, args: &[&str]) -> String {
        format!("{:#}", parse(command, args).expect_err("the arguments must be refused"))
    }

    #[test]
    fn options_and_words_in_any_order() {
        let parsed = parse(&LIBERTY, &["--check", "typ_1p20V_25C", "--build", "elsewhere"]).unwrap();
        assert_eq!(parsed.words, ["typ_1p20V_25C"]);
        assert_eq!(parsed.value("--build"), Some("elsewhere"));
        assert_eq!(parsed.path_or("--plan", "cells/plan.toml"), PathBuf::from("cells/plan.toml"));
        assert!(parsed.switch("--check"));
        assert!(!parse(&LIBERTY, &["typ_1p20V_25C"]).unwrap().switch("--check"));
    }

    #[test]
    fn an_unknown_option_fails() {
        let message = error(&LIBERTY, &["typ_1p20V_25C", "--nokit", "x"]);
        assert!(message.contains("liberty: unknown option --nokit; it takes --build, --plan, --check"), "{message}");
        assert!(message.contains("usage: hfo liberty"), "{message}");
        // a short name and a joined value are no options of ours either
        assert!(error(&LIBERTY, &["typ_1p20V_25C", "-b", "x"]).contains("unknown option -b"));
        assert!(error(&LIBERTY, &["typ_1p20V_25C", "--build=x"]).contains("unknown option --build=x"));
        assert!(error(&CELLS, &["--check"]).contains("unknown option --check; it takes --plan"));
    }

    #[test]
    fn a_missing_value_fails() {
        assert!(error(&LIBERTY, &["typ_1p20V_25C", "--build"]).contains("--build needs a value"));
        assert!(error(&LIBERTY, &["typ_1p20V_25C", "--build", "--check"]).contains("--build needs a value"));
    }

    #[test]
    fn a_repeated_option_fails() {
        assert!(error(&LIBERTY, &["typ_1p20V_25C", "--build", "a", "--build", "b"]).contains("--build is given twice"));
        assert!(error(&LIBERTY, &["--check", "typ_1p20V_25C", "--check"]).contains("--check is given twice"));
    }

    #[test]
    fn a_word_where_none_is_taken_fails() {
        let message = error(&CELLS, &["--plan", "cells/plan.toml", "hfo_inv_3"]);
        assert!(message.contains("cells: hfo_inv_3 is more than it takes; it takes no word besides its options"), "{message}");
        assert!(parse(&CELLS, &["--plan", "cells/plan.toml"]).unwrap().words.is_empty());
    }

    #[test]
    fn too_many_and_too_few_words_fail() {
        assert!(error(&LIBERTY, &["typ_1p20V_25C", "slow_1p08V_25C"]).contains("slow_1p08V_25C is more than it takes; it takes one word"));
        assert!(error(&LIBERTY, &["--build", "x"]).contains("no word given, but it takes one word"));
        let char = Command { name: "char", usage: "", values: &[], switches: &[], words: 1..=3 };
        assert!(error(&char, &[]).contains("it takes 1 to 3 words"));
        assert!(error(&char, &["a", "b", "c", "d"]).contains("d is more than it takes"));
        assert_eq!(parse(&char, &["a", "b", "c"]).unwrap().words.len(), 3);
    }
}
