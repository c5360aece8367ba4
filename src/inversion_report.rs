// Inversion report: a table a cell and one plot of slope against supply a library

use crate::inversion::Study;
use anyhow::Result;
use std::path::{Path, PathBuf};

pub fn write(study: &Study, folder: &Path) -> Result<Vec<PathBuf>> {
    let _ = (study, folder);
    Ok(Vec::new())
}
