use std::fmt;

/// An input error, named by file and, where one applies, by line.
#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub file: String,
    pub line: Option<usize>,
    pub message: String,
}

impl Error {
    pub fn at(file: &str, line: usize, message: impl Into<String>) -> Self {
        Error { file: file.to_string(), line: Some(line), message: message.into() }
    }

    pub fn in_file(file: &str, message: impl Into<String>) -> Self {
        Error { file: file.to_string(), line: None, message: message.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.file, line, self.message),
            None => write!(f, "{}: {}", self.file, self.message),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
